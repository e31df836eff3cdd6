# Power-down by the reference current

The IP has no enable pin. With iref open the replica carries no current, vg1 falls to about
20 mV and M1 and M2 turn off, while vdd stays on and the clamp stays armed. The bias's foot MF,
gated by vg1, then opens the branch of the follower MP, so vg2 rises to vddc and Rp carries no
current. Three benches cover the mode:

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

Runs on 2026-12-23 on the extracted layout with the foot (build/extract/core.spice from
`python3 layout/extract.py`, decap as schematic, coils as Q = 10 models), one `signoff sim` at
every corner:

```
signoff sim signoff/matchguard.toml powerdown wake sp_off mirror startup bias_loop sp noise --samples 0 -j 3 --out build/pd/foot_extracted
```

| corner | off_ua (85 C, 1.32 V) | vg1 off (mV) | vg2 off (V) | drift_max_mv | wake_us, tref 0 / 8 / 30 | gc_peak_rail, tref 0 / 8 / 30 |
|---|---|---|---|---|---|---|
| tt | 1.72 | 23.1 | 1.320 | 0.024 | 1.316 / 0.658 / 0.620 | 0.020 / 2.3e-7 / 2.0e-7 |
| ss_hot | 0.174 | 18.0 | 1.320 | 0.016 | 1.502 / 0.804 / 0.756 | 0.042 / 3.1e-7 / 2.9e-7 |
| ss_cold | 0.174 | 18.0 | 1.320 | 0.016 | 1.518 / 0.824 / 0.736 | 0.206 / 4.5e-8 / 3.4e-8 |
| ff_cold | 7.85 | 25.1 | 1.320 | 0.0037 | 1.150 / 0.536 / 0.502 | 0.009 / 3.6e-7 / 2.8e-7 |
| ff_hot | 7.85 | 25.1 | 1.320 | 0.0037 | 1.134 / 0.530 / 0.520 | 0.003 / 1.1e-5 / 1.1e-5 |

| corner | S11 (dB) | S12 (dB) | S21 (dB) | largest S11 (dB) | largest S12 (dB) |
|---|---|---|---|---|---|
| tt | -1.41 | -22.46 | -22.46 | -1.31 | -22.20 |
| ss_hot | -1.34 | -23.08 | -23.08 | -1.24 | -22.89 |
| ss_cold | -1.38 | -22.93 | -22.93 | -1.28 | -22.75 |
| ff_cold | -1.51 | -21.95 | -21.95 | -1.40 | -21.56 |
| ff_hot | -1.45 | -22.14 | -22.15 | -1.34 | -21.74 |

The off current is met at every corner, at most 7.85 uA at ff against 15 uA. At ff about 6.8 uA
of it is the clamp's rest leakage (device currents on the schematic, below) and 0.73 uA is M1's
drain current (ld_ua). The wake row is met with 0.48 us to spare (1.518 us at ss_cold, iref
before vdd, which is the start-up case). The clamp's gate stays at or below 0.21 of the rail in
every wake run, and the largest ratio comes from the supply ramp, not from iref's step. In the
off state every labelled net moves by less than 25 uV in the last microsecond. The cascode's
inner node between M1 and M2 is not a port of the extracted core and is not printed.

With the foot, vg1 no longer falls to a few mV but creeps up from leakage into the node. On the
schematic, a copy of the powerdown run with its transient stretched to 1 ms and run with ngspice
by hand (build/pd/diag_long, not committed) read 18.0 to 28.3 mV at ff_hot from 20 us to 1 ms
(vdd's current 7.75 to 7.92 uA, flat after 200 us), and 11.1 to 29.3 mV at ss_hot, still rising
slowly at 1 ms with vdd's current at 0.18 uA. The DC operating point of sp_off on the extraction
puts vg1 at 25 mV at 85 C (ss_hot and ff_hot), so the 200 us figures stand for the settled off
state at the off row's temperature. It reads higher at the colder corners, 68 mV at tt, 43 mV at
ss_cold and 135 mV at ff_cold. If a firmer off level is wanted, a high-value pull-down on vg1
would hold it, at the cost of a small share of iref.

On the schematic (powerdown, wake and sp_off with `--schematic`, run before the layout,
build/pd/final_foot) the off current reads 0.17 to 7.92 uA and the wake times agree with the
extraction within 8 ns. The schematic's S12 is -50.4 to -53.5 dB at 5.8 GHz. The extraction
couples g1 and g to d directly (3.6 and 1.4 fF in build/extract/core.spice). These two
capacitors added to the schematic took its S12 at tt from -53.2 to -30.4 dB (without the foot),
and the rest of the gap to -22.5 dB was not traced.

## Failure: the off current was about six times the limit

**Failure.** Before the foot, off_ua was 70.3 to 105.4 uA against 15 uA at every corner, with vg1
at 1.2 to 5.9 mV and vg2 at 0.45 to 0.56 V (extracted core, build/pd/final_extracted, the same
powerdown, wake and sp_off command without the other benches). Its wake times were within 4 ns
of those above, and its sp_off figures within 0.15 dB.

**Cause.** With vg1 near 0 V the bias's pMOS follower MP (gate vg1, source vg2, drain vss) was
fully on and sank Rp's current from vddc. Device currents read on the schematic at 85 C and
1.32 V (a copy of the powerdown run with `@n...[ids]` saved, run with ngspice by hand in
build/pd/diag, not committed):

| corner | vdd's current (uA) | MP (uA) | clamp MC (uA) | M1 (uA) |
|---|---|---|---|---|
| tt | 84.64 | 83.03 | 1.50 | 0.05 |
| ss_hot | 70.43 | 70.27 | 0.15 | 0.005 |
| ff_hot | 105.20 | 97.89 | 6.77 | 0.23 |

**Fix.** A foot nMOS under MP, gated by vg1, cuts the branch when iref is gone, and vg2 rises to
vddc (circuit/bias.sp, drawn as MBF above MB in layout/input_stage.py, with its own ptap):

```
XMP  pf vg1 vg2 vg2 sg13_lv_pmos w=14u l=0.13u ng=2
XMF  pf vg1 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=0
```

In operation the foot is in triode. On the schematic (mirror_margins with pf and MP's current
added, a copy run by `signoff sim --schematic` at every corner and at 1.08 and 1.32 V,
build/pd/margins_foot10, not committed) pf stays at or below 13.0 mV and MP carries up to
41.6 uA at ff_hot, 1.32 V. vg2 moves by 0.45 mV at most, and MR2's margin by 0.4 mV at most
(36.3 mV against 36.7 mV at ff_hot, 1.32 V, the tightest point).

The other benches on the extracted core, before the foot (build/pd/before_extracted, the same
command with mirror startup bias_loop sp noise, on the extraction of the layout before the
foot) and with it (build/pd/foot_extracted):

| bench, figure | tt before | tt with the foot | worst corner before | worst corner with the foot |
|---|---|---|---|---|
| mirror, ratio at 1.08 / 1.32 V | 0.98564 / 0.99120 | 0.98563 / 0.99120 | 0.97896 (ss_cold, 1.08 V) | 0.97896 (ss_cold, 1.08 V) |
| startup, settle_us | 1.3431 | 1.3432 | 1.5241 (ss_cold) | 1.5242 (ss_cold) |
| bias_loop, overshoot_pct | 6.4e-9 | 8.0e-9 | 1.13e-8 (ff_hot) | 1.01e-8 (ff_hot) |
| bias_loop, settle_ns | 407.2 | 407.2 | 504.5 (ss_hot) | 504.5 (ss_hot) |
| sp, S21 at 5.8 GHz (dB) | 14.576 | 14.575 | 13.745 (ss_hot) | 13.745 (ss_hot) |
| sp, largest S11 in band (dB) | -17.204 | -17.211 | -13.643 (ff_cold) | -13.653 (ff_cold) |
| sp, k_min | 1.587 | 1.588 | 1.569 (ff_cold) | 1.571 (ff_cold) |
| noise, NF (dB) | 2.4024 | 2.4039 | 2.9341 (ss_hot) | 2.9355 (ss_hot) |

The foot moves the largest S11 by 0.01 dB, NF by 0.0015 dB and start-up by 0.1 ns, and the
mirror ratio and S21 in the fifth digit. The bias loop's overshoot stays near 1e-8 %.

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

## With the redesigned clamp

`signoff run signoff/matchguard.toml` on 2026-12-23, extracted core with the foot and the
redesigned clamp: off current 1.82 uA at tt, 0.18 uA at ss and 9.10 uA at ff (the clamp's rest
leakage there is 8.31 uA, up from about 6.8 uA with the wider driver). The wake times are the
same as above to the printed digits, 1.518 us at worst.
