# Power-down by the reference current

The IP has no enable pin. With iref open the replica carries no current, vg1 falls to a few mV
and M1 and M2 turn off, while vdd stays on and the clamp stays armed. Three benches cover the
mode:

| bench | what it prints |
|---|---|
| powerdown | off_ua, the mean of vdd's current over 199 to 200 us after a 1 us supply ramp with iref on 1 Gohm to vss; every labelled net of the core at 200 us (v_NET) and its change since 199 us (drift_mv_NET, drift_max_mv) |
| wake | wake_us, the last time M1's current (LS's sense source) is outside 1% of its final value (mean of the run's last 1 us), counted from the later of iref's step and the supply ramp's start; gc_peak_v and gc_peak_rail, gc's peak and its largest ratio to vdd |
| sp_off | S11, S12 and S21 at 5.8 GHz and the largest S11 and S12 from 5.7 to 5.9 GHz, with iref open |

In the wake bench the supply ramps from 2 to 3 us, and the parameter tref (us) sets the order:
0, iref present from the start, 2 us before vdd rises; 8, iref arriving 5 us after vdd is up;
30, iref present from the start, removed at 10 us and restored at 30 us. The reference is a
behavioural current source on its own rail at vdd, with 10 ns edges, whose current folds back
within 0.15 V of that rail so that it cannot drive iref above the rail while vdd is off. The row
off_current runs at 85 C and 1.32 V, where ss_hot and ss_cold use the same models and read the
same, as do ff_hot and ff_cold.

## Figures

Runs on 2026-12-23, one `signoff sim` each, at every corner:

```
signoff sim signoff/matchguard.toml powerdown wake sp_off --samples 0 -j 3 --out build/pd/final_extracted
signoff sim signoff/matchguard.toml powerdown wake sp_off --schematic --samples 0 -j 3 --out build/pd/final_schematic
```

Extracted core (decap as schematic, coils as Q = 10 models):

| corner | off_ua (85 C, 1.32 V) | vg1 off (mV) | vg2 off (V) | drift_max_mv | wake_us, tref 0 / 8 / 30 | gc_peak_rail, tref 0 / 8 / 30 |
|---|---|---|---|---|---|---|
| tt | 84.62 | 4.26 | 0.499 | 0.0077 | 1.316 / 0.658 / 0.618 | 0.020 / 3.0e-7 / 2.5e-7 |
| ss_hot | 70.29 | 5.91 | 0.558 | 0.0012 | 1.502 / 0.802 / 0.752 | 0.042 / 4.0e-7 / 3.3e-7 |
| ss_cold | 70.29 | 5.91 | 0.558 | 0.0012 | 1.518 / 0.822 / 0.734 | 0.206 / 8.8e-8 / 3.0e-8 |
| ff_cold | 105.41 | 1.20 | 0.445 | 0.0071 | 1.148 / 0.536 / 0.500 | 0.009 / 3.4e-7 / 3.0e-7 |
| ff_hot | 105.41 | 1.20 | 0.445 | 0.0071 | 1.134 / 0.530 / 0.518 | 0.003 / 1.1e-5 / 1.1e-5 |

| corner | S11 (dB) | S12 (dB) | S21 (dB) | largest S11 (dB) | largest S12 (dB) |
|---|---|---|---|---|---|
| tt | -1.44 | -22.46 | -22.51 | -1.33 | -22.16 |
| ss_hot | -1.36 | -23.07 | -23.10 | -1.26 | -22.86 |
| ss_cold | -1.40 | -22.90 | -22.93 | -1.30 | -22.70 |
| ff_cold | -1.53 | -22.02 | -22.09 | -1.42 | -21.57 |
| ff_hot | -1.48 | -22.20 | -22.26 | -1.37 | -21.73 |

On the schematic the off current reads 70.44 to 105.43 uA and the wake times agree with the
extraction within 6 ns. The schematic's S12 is -52.2 to -54.4 dB at 5.8 GHz and its S11 -0.40 to
-0.51 dB. The extraction couples g1 and g to d directly (3.6 and 1.4 fF in build/extract/core.spice);
these two capacitors added to the schematic take its S12 at tt from -53.2 to -30.4 dB, and the
rest of the gap to -22.5 dB was not traced.

The wake row is met with 0.48 us to spare (1.518 us at ss_cold, iref before vdd, which is the
start-up case). The clamp's gate stays at or below 0.21 of the rail in every wake run, and the
largest ratio comes from the supply ramp, not from iref's step. In the off state every labelled
net moves by less than 8 uV in the last microsecond, so none is left floating. The cascode's
inner node between M1 and M2 is not a port of the extracted core and is not printed.

## Failure: the off current is about six times the limit

**Failure.** off_ua is 70.3 to 105.4 uA against 15 uA at every corner.

**Cause.** With vg1 near 0 V the bias's pMOS follower MP (gate vg1, source vg2, drain vss) is
fully on and sinks Rp's current from vddc, with vg2 at 0.45 to 0.56 V. Device currents read on
the schematic at 85 C and 1.32 V (a copy of the powerdown run with `@n...[ids]` saved, run with
ngspice by hand in build/pd/diag, not committed):

| corner | vdd's current (uA) | MP (uA) | clamp MC (uA) | M1 (uA) |
|---|---|---|---|---|
| tt | 84.64 | 83.03 | 1.50 | 0.05 |
| ss_hot | 70.43 | 70.27 | 0.15 | 0.005 |
| ff_hot | 105.20 | 97.89 | 6.77 | 0.23 |

**Proposed fix (not committed).** A foot nMOS under MP, gated by vg1, so the branch is cut when
iref is gone and vg2 rises to vddc:

```
XMP  pf vg1 vg2 vg2 sg13_lv_pmos w=14u l=0.13u ng=2
XMF  pf vg1 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=0
```

It was tried on the schematic only (circuit/bias.sp edited in the worktree, run, and restored):

```
signoff sim signoff/matchguard.toml powerdown wake sp_off --schematic --samples 0 -j 3 --out build/pd/final_foot
signoff sim signoff/matchguard.toml powerdown wake sp_off mirror startup bias_loop --schematic --samples 0 -j 3 --out build/pd/schematic_foot
```

| corner | off_ua | vg1 off (mV) | vg2 off (V) | wake_us, tref 0 / 8 / 30 | S12 (dB) |
|---|---|---|---|---|---|
| tt | 1.72 | 23.2 | 1.320 | 1.312 / 0.652 / 0.614 | -51.9 |
| ss_hot, ss_cold | 0.17 | 15.1 | 1.320 | 1.496 / 0.796 / 0.748 (ss_hot), 1.512 / 0.816 / 0.730 (ss_cold) | -53.5, -52.6 |
| ff_cold, ff_hot | 7.92 | 28.0 | 1.319 | 1.144 / 0.530 / 0.496 (ff_cold), 1.128 / 0.524 / 0.514 (ff_hot) | -50.4, -51.6 |

The rest of the off current at ff is the clamp (6.8 uA) and M1 (0.78 uA). mirror_ratio is
unchanged to the printed digits, startup's settle time moves by 0.1 ns at most, and the bias
loop's overshoot stays under 3e-8 % (under 8e-9 % before). With the foot, vg1 no longer falls to 1 to 6 mV but creeps up from leakage
into the node: a copy of the powerdown run on the schematic, its transient stretched to 1 ms and
run with ngspice by hand (build/pd/diag_long, not committed), read 18.0 to 28.3 mV at ff_hot from
20 us to 1 ms (vdd's current 7.75 to 7.92 uA, flat after 200 us), and 11.1 to 29.3 mV at ss_hot,
still rising slowly at 1 ms with vdd's current at 0.18 uA. The powerdown bench runs 200 us for
this reason; its drift at 200 us is under 0.04 mV/us with the foot. If a firmer off level is
wanted, a high-value pull-down on vg1 would hold it, at the cost of a small share of iref.

## Failures met writing the benches

- `if $net eq 'iref'` inside the powerdown deck's `foreach` made ngspice evaluate the words as
  vectors and void the run ("vector vddc is not available"). iref is a top-level net, so it is
  printed before the loop and the loop covers the core's nets only.
- The wake deck's first form switched the reference on at full current at t = 0 for the
  returning order. The initial operating point, with vdd at 0, then drove iref and vg1 past the
  rppd model's vmax in its iterations (OSDI warnings on RB and Rv1). The reference now rises over
  10 ns from t = 0, like the other steps, and the warnings are gone.
- A copy of a run's deck run by hand under build/ stopped on "Unable to find definition of model
  res_rppd", because signoff loads the kit's OSDI models from its own .spiceinit. The diagnostic
  copies take that .spiceinit from the run's spice folder.
