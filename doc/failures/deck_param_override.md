# Deck parameters overrode the corner supplies

The whole-circuit decks set `.param vdd=3.3 vddd=1.2` themselves. The sign-off adds the corner's
parameters at the top of the run deck and the last `.param` wins, so every corner would have run
at the typical supplies. Fix: the decks no longer set vdd or vddd.
