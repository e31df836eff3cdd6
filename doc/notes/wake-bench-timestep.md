# wake: the time step collapsed in D_B at ss_cold

With D_B grown to three diodevss_4kv, the wake bench stopped at ss_cold with tref = 8 (iref
arriving 5 us after vdd is up): "Timestep too small" at 7.9985 us, in one of the D_B instances,
just before iref's step. The other fourteen cases ran. The run gave no figure, so the wake_time
row could not be judged.

The pad sits at 0 V through Rs there, and D_B carries only its leakage. The stall was a
convergence failure on those femtoamperes, not a change in the circuit: the same deck ran with
the time step capped at 2 ns instead of 5 ns, and with abstol at 1e-13 instead of the default
1e-12, and both gave 0.824 us.

The deck now sets `.option abstol=1e-13`, which costs no run time. All fifteen cases run, and
wake_time reads at most 1.518 us (ss_cold, tref = 0) as before (`signoff sim
signoff/matchguard.toml wake --samples 0`, extracted core, 2026-12-23).
