# The start-up bench passed without its start-up circuit

The bias start-up bench ramped the supply from 0 V and measured the time until every bias
current settled. With the start-up injector's drain cut from the core, the same bench still
settled, in 3.5 us instead of 2.4 us at tt (schematic): the ramp couples enough charge into the
core to leave its zero-current state, so the bench could not show that the start-up circuit
works.

The case that needs the injector is the release from power-down. The clamps hold vpg at VDDA and
vn at ground, which is exactly the zero-current state, and nothing but leakage moves the loop
after they let go.

Fix: the bench holds pd high from 40 to 45 us, after the ramp has settled, and prints
`restart_us`, the time from the release until every current is within 1% of its value before the
pulse. The project's row bias_restart holds it to 20 us. The release takes 3.3 us at tt with the
injector. With the injector open it never restarts in the 40 us window, so the bench prints the
whole window and the row fails. The planted fault bias_injector_open is that slip.
