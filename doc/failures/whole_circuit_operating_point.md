# No operating point for the whole circuit

The operating point of the whole circuit failed (gmin and source stepping, then the transient
operating point). Fix: both supplies ramp from 0 V and the transient starts with `uic`, which is
also the real power-up. The ota_loop bench, which needs an operating point for its AC analyses,
still fails the same way at tt, with or without a `.nodeset` on the front end and bias nodes; its
rows stay pending.
