# Operating point of the core loop bench

The first benches/core_loop.sp left Y to R2 and C2. With Y free, the oscillator's own loop (W, R2, Y, X buffer, Z copy, follower) stays closed, and the bench measured that loop rather than the follower. Holding Y by a source at VCM, with C2 still on Y, then failed to find an operating point at every corner, because C2's other node had been left on an unused net with no DC path.

Y is now the VCM source itself and C2 sits on it, so R2 loads W to VCM as in benches/loop.sp, and C1 stays at Z. The operating point converges without help at tt, ss_cold and ff_hot.
