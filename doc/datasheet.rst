matchguard: 5.8 GHz low-noise amplifier with co-designed input ESD
====================================================================

matchguard is a low-noise amplifier hard IP for a 5.8 GHz WLAN receiver on IHP SG13G2, built
from the kit's 1.2 V sg13_lv devices. It is an inductively degenerated cascode (M1, M2) whose
input ESD network is part of the input match: the pad's diode pair (the kit's diodevdd_4kv as
D_T and diodevss_4kv as D_B) and the RC-triggered power clamp are counted in the input network,
and their capacitance is absorbed by LG, LS and the DC block Cdc. Cdc and the bias resistor RB
also divide an ESD step before it reaches M1's gate, and a 21 kohm rppd (Rpd) from g to vss holds
the pad at 0 V through LG. A replica mirror sets M1's current to 30 times the reference current, and a damped decoupling bank with a filtered core rail (vddc)
keeps the supply off the output. The three coils are lumped models with a Q of 10 at 5.8 GHz,
placed outside the drawn core, and the amplifier has no trim.

Block diagram
-------------

::

    supply ──bond wire 1 nH──┬─ vdd (pad rail) ──────┬──────────┬──────────[decap: damped bank]
                             │                      │          │          │ rail filter (rppd)
                         D_T │                 [clamp]         │          vddc ── [bias] ── LD ──┐
    rfin (pad) ──┬───────────┘                      │          │             iref vg1 vg2        │ d
                 │   D_B (to vss)                   │          │                    │   │  M2 drain
                 └── LG ── g ─[Cdc]─┬─ M1 gate ─ RB ─ vg1      │   M2 gate ─ vg2    │   │    │
                  (coil)  │         │  M1 source s ── LS (coil) ── vss              d ─[Cout]─ rfout
                          └─ Rpd ── vss

The drawn core holds the ESD pair, the cascode with Cdc, RB, Rpd, Cout and M2's gate capacitor,
the bias and the clamp. LG, LS and LD connect to it at g, s and d, and the decap joins vdd and vddc.

Pins
----

The IP is the subcircuit ``matchguard`` (circuit/matchguard.sp).

.. list-table::
   :header-rows: 1
   :widths: 10 12 78

   * - pin
     - type
     - function
   * - rfin
     - RF input
     - Input pad, matched to 50 ohm, with D_T and D_B on it. Cdc blocks DC inside, and Rpd
       (21 kohm) holds the pad at 0 V through LG, so the diodes' capacitance does not follow
       their leakage. The S-parameter benches drive it through an ideal 100 nF capacitor.
   * - rfout
     - RF output
     - Output, matched to 50 ohm through LD and Cout; Cout blocks DC.
   * - vdd
     - supply
     - Pad rail, 1.2 V nominal, fed through the package's bond wire (1 nH and 0.1 ohm in the
       powered benches). The clamp and D_T return to it.
   * - vss
     - ground
     - Ground of the core, the clamp and D_B. Every RF figure takes vss as the ground of the
       50 ohm source and load, with no inductance between them. Inductance in series with vss
       adds to LS's 0.123 nH, and K falls below 1 with far less of it than one bond wire has.
   * - iref
     - bias input
     - Reference current into the pin, 200 uA; M1 carries 30 times iref. Left open, it powers
       the IP down (see Power-down).

The subcircuit takes two parameters: ``lg`` (LG's inductance, 1.785 nH) and ``lgscale`` (a factor
on LG, 1 by default, which the LG tolerance row sets to 0.85 and 1.15).

.. list-table:: Parts outside the drawn core
   :header-rows: 1
   :widths: 14 22 64

   * - part
     - value
     - between
   * - LG
     - 1.785 nH, Q = 10
     - rfin and the core's g
   * - LS
     - 0.123 nH, Q = 10
     - the core's s and vss
   * - LD
     - 2.079 nH, Q = 10
     - vddc and the core's d
   * - decap
     - 206 pF of cap_cmim with rppd damping and rail filter (circuit/decap.sp)
     - vdd, vddc and vss
   * - wiring
     - 40 fF each, estimated
     - rfin and rfout to vss (bond pad and output strap)

The drawn cell ``core`` also brings out M1's gate (g1), the bias nets (vg1, vg2) and the clamp's
inner nets (gc, x, y, r, k, f) as ports, so that the benches can probe them after extraction.
Nothing outside the IP connects to them.

Absolute maximum ratings
------------------------

The RF input is rated by the 5.8 GHz power at which a terminal voltage of M1 or M2 reaches 1.65 V,
the gate-source limit that the SG13G2 Process Specification (Rev. 1.2, section 2.1) gives for
the thin-oxide NMOS. Every pair of terminals is held to it, the bulk (vss) included. The power
is the available power of a 50 ohm source on rfin, with vdd at the corner's supply. The IP is
either biased (iref 200 uA) or powered down with iref open, as it is while its own transmitter
sends.

.. list-table::
   :header-rows: 1
   :widths: 40 22 12 12 14

   * - parameter
     - state
     - max
     - unit
     - lowest at
   * - RF input power, 5.8 GHz
     - biased
     - -22.3
     - dBm
     - ``ff_cold``
   * - RF input power, 5.8 GHz
     - iref open
     - -2.1
     - dBm
     - ``ff_cold``

At every corner the limit is set by M2's drain to vss, because the drain swings above the supply
through LD. The gate oxide alone (gate to source, drain and bulk) reaches 1.65 V at -5.1 dBm
biased and at +3.2 dBm with iref open, both at ``ff_hot``. With iref open the bias foot holds
vg2 at the rail, so M2's gate-drain pair sets the oxide figure. The figures are the lowest of
the five corners from ``signoff sim signoff/matchguard.toml rf_max sp_off --samples 0 -j 6``
(2026-12-23) on the extracted core with the bias foot and the redesigned clamp, with the decap
from its schematic. The bench ramps the tone
at 0.46 dB/ns and reads the power where each pair first reaches 1.65 V, which lies up to 0.4 dB
above a search at settled, fixed power. The figures are simulations of the kit's models, not a
qualification. Each corner's figures are in the design note on the RF input rating.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - parameter
     - min
     - typical
     - max
     - unit
   * - supply, vdd
     - 1.08
     - 1.2
     - 1.32
     - V
   * - temperature
     - -40
     - 25
     - 85
     - C
   * - reference current, iref
     -
     - 200
     -
     - uA
   * - band
     - 5.7
     - 5.8
     - 5.9
     - GHz
   * - source and load impedance
     -
     - 50
     -
     - ohm

Every row is judged at the five corners below, each with its own process, supply and
temperature. The resistor, capacitor and HBT columns name the kit's corner libraries for rppd,
the MIM capacitors and the bipolars (wcs and bcs: worst and best case).

.. begin corners (generated by tools/datasheet.py from the configuration; not edited by hand)

.. list-table::
   :header-rows: 1
   :widths: 12 8 10 16 12 12 10

   * - corner
     - MOS
     - vdd (V)
     - temperature (C)
     - resistors
     - capacitors
     - HBT
   * - ``tt``
     - tt
     - 1.2
     - 25
     - typical
     - typical
     - typical
   * - ``ss_hot``
     - ss
     - 1.08
     - 85
     - wcs
     - wcs
     - wcs
   * - ``ss_cold``
     - ss
     - 1.08
     - -40
     - wcs
     - wcs
     - wcs
   * - ``ff_cold``
     - ff
     - 1.32
     - -40
     - bcs
     - bcs
     - bcs
   * - ``ff_hot``
     - ff
     - 1.32
     - 85
     - bcs
     - bcs
     - bcs

.. end corners

Electrical characteristics
--------------------------

.. begin run (generated by tools/datasheet.py; not edited by hand)

Figures from ``signoff run signoff/matchguard.toml`` (signoff 1.6c), verdict **OPEN**, finished
2026-12-24 16:24. Tables and curves are written by tools/datasheet.py.

.. end run

The table holds every row of the specification and the project's own rows, in the order of the
configuration. "Typical" is the figure at tt (its mean over the seeds for a mismatch row), and
"worst" is the figure with the least margin to its limit, with where it was taken. The "from"
column names the netlist:

- extracted layout: the drawn core from its own extraction (`make extract`: kpex capacitance of
  the whole cell and kpex resistance of the ESD path and supply straps), with the decap as a
  schematic and the coils as Q = 10 models. signoff's own table calls these rows "met on the
  schematic", because the decap is not drawn.
- schematic: a bench of kit devices alone, outside the core.
- model: the bench ``model``, which takes the parameters of the model (matchguard/model.py) from
  block simulations of the extracted core at each corner.

Every RF figure (the rows s21, nf, s11, supply_rejection, k, delta and those on the same
benches) takes vss as the ground of the 50 ohm source and load, with no inductance between them.
Inductance in series with vss adds to LS's 0.123 nH, and K falls below 1 with far less of it
than one bond wire has (the sp deck with an inductor between vss and the ports' ground,
extracted core, run outside the sign-off on 2026-12-23).

A row listed in signoff/pending is shown as unmet with its figure, and one whose bench the run
does not have reads "not in this run". Stretch rows are printed and gate nothing.

.. begin rows (generated by tools/datasheet.py from spec/values.csv and report.json; not edited by hand)

.. list-table::
   :header-rows: 1
   :widths: 12 34 11 11 14 10 8

   * - row
     - parameter and conditions
     - limit
     - typical (tt)
     - worst (where)
     - status
     - from
   * - ``s21``
     - S21 at 5.8 GHz
     - ≥ 11 dB
     - 14.51
     - 13.68 (ss_hot)
     - met
     - extracted layout
   * - ``nf``
     - noise figure at 5.8 GHz from .noise, source resistance at 290 K
     - ≤ 4.3 dB
     - 2.600
     - 3.165 (ss_hot)
     - met
     - extracted layout
   * - ``s11``
     - largest S11 from 5.7 to 5.9 GHz
     - ≤ -9 dB
     - -24.19
     - -18.79 (ff_cold)
     - met
     - extracted layout
   * - ``supply_rejection``
     - S21 less the supply-to-output transfer at 5.8 GHz; a 50 ohm port drives the supply behind the bond wire
     - ≥ 25 dB
     - 37.17
     - 36.76 (ff_hot)
     - met
     - extracted layout
   * - ``k``
     - smallest Rollett K from 0.1 to 20 GHz
     - ≥ 1
     - 1.685
     - 1.670 (ff_cold)
     - met
     - extracted layout
   * - ``delta``
     - largest \|delta\| from 0.1 to 20 GHz
     - ≤ 1
     - 0.9859
     - 0.9870 (ss_hot)
     - met
     - extracted layout
   * - ``esd_pd``
     - peak \|Vgs\| of M1, positive pulse, VDD grounded, VSS floating
     - ≤ 4 V
     - 2.164
     - 2.217 (ss_cold)
     - met
     - extracted layout
   * - ``esd_ps``
     - peak \|Vgs\| of M1, positive pulse, VSS grounded, VDD floating
     - ≤ 4 V
     - 3.434
     - 3.584 (ss_hot)
     - met
     - extracted layout
   * - ``esd_nd``
     - peak \|Vgs\| of M1, negative pulse, VDD grounded, VSS floating
     - ≤ 4 V
     - 2.364
     - 2.419 (ss_cold)
     - met
     - extracted layout
   * - ``esd_ns``
     - peak \|Vgs\| of M1, negative pulse, VSS grounded, VDD floating
     - ≤ 4 V
     - 2.370
     - 2.425 (ss_cold)
     - met
     - extracted layout
   * - ``clamp_leakage``
     - clamp current at rest, from a transient (temp = 85, vdd = 1.32)
     - ≤ 10 uA
     - 1.655
     - 8.313 (ff_cold temp=85 vdd=1.32)
     - met
     - extracted layout
   * - ``clamp_ramp``
     - peak clamp current during a 1 us supply ramp
     - ≤ 1 mA
     - 0.01320
     - 0.04785 (ff_hot)
     - met
     - extracted layout
   * - ``power``
     - ``function.power_mw`` (tt only)
     - ≤ 15 mW
     - 7.299
     - 7.299 (tt)
     - met
     - extracted layout
   * - ``startup``
     - M1 bias current within 1% of its final value, counted from the start of a 1 us supply ramp
     - ≤ 2 us
     - 1.343
     - 1.524 (ss_cold)
     - met
     - extracted layout
   * - ``function_tt``
     - transducer gain of a 5.8 GHz tone after power-up (tt only)
     - ≥ 11 dB
     - 14.34
     - 14.34 (tt)
     - met
     - extracted layout
   * - ``function``
     - transducer gain of a 5.8 GHz tone after power-up
     - ≥ 11 dB
     - 14.34
     - 13.53 (ss_hot)
     - met
     - extracted layout
   * - ``nf_mismatch``
     - noise figure at 5.8 GHz from .noise, source resistance at 290 K (20 mismatch seeds at tt)
     - ≤ 4.3 dB
     - 2.593 (mean)
     - 2.647 (tt sample 12)
     - met
     - extracted layout
   * - ``s21_mismatch``
     - S21 at 5.8 GHz (20 mismatch seeds at tt)
     - ≥ 11 dB
     - 14.56 (mean)
     - 14.25 (tt sample 12)
     - met
     - extracted layout
   * - ``model_nf``
     - \|model NF - transistor NF\| at 5.8 GHz
     - ≤ 0.4 dB
     - 0.04260
     - 0.05180 (ff_hot)
     - met
     - model
   * - ``iip3``
     - two tones at 5.7975 and 5.8025 GHz, from the model
     - ≥ -10 dBm
     - -1.415
     - -1.995 (ss_hot)
     - met (stretch)
     - model
   * - ``s11_model``
     - largest S11 from 5.7 to 5.9 GHz, from the model
     - ≤ -12 dB
     - -18.63
     - -16.40 (ff_cold)
     - met (stretch)
     - model
   * - ``bias_loop_overshoot``
     - overshoot of M1's current after a 5% step of iref (replica loop stability; 60 degrees of phase margin overshoots about 9%)
     - ≤ 10 %
     - 8.632e-09
     - 3.32e-08 (ss_cold)
     - met
     - extracted layout
   * - ``esd_dpantenna``
     - peak pad voltage of 13 dpantenna fingers (0.8 x 30 um, the capacitance of D_T) under the 1.3 A pulse, PD mode
     - ≤ 4 V
     - 537.7
     - 537.7 (tt)
     - **missed (stretch)**
     - schematic
   * - ``esd_dantenna``
     - peak pad voltage of 6 dantenna fingers (0.8 x 30 um, the capacitance of D_B) under the 1.3 A pulse, NS mode
     - ≤ 4 V
     - 1407
     - 1407 (ss_cold)
     - **missed (stretch)**
     - schematic
   * - ``mirror_ratio``
     - I(M1) / (N iref) after power-up, at 1.08 and 1.32 V at every corner, no mismatch (vdd = 1.08 and 1.32)
     - ≥ 0.97 and ≤ 1.03
     - 0.9809 to 0.9864
     - 0.9740 (ss_cold vdd=1.08)
     - met
     - extracted layout
   * - ``mirror_sigma``
     - spread of I(M1) / (N iref) over 20 mismatch seeds at tt
     - ≤ 0.05
     - –
     - 0.04335 (sigma/mean, 20 seeds)
     - met
     - extracted layout
   * - ``s11_lg_tolerance``
     - largest S11 from 5.7 to 5.9 GHz with LG at 0.85 and 1.15 of nominal (lgscale = 0.85 and 1.15)
     - ≤ -9 dB
     - -10.65 to -10.57
     - -9.501 (ff_cold lgscale=1.15)
     - met
     - extracted layout
   * - ``nf_gap``
     - NF with a 50 ohm source less NFmin at 5.8 GHz, both referred to 290 K (tt only)
     - ≤ 0.35 dB
     - 0.6574
     - 0.6574 (tt)
     - **unmet (pending)**
     - extracted layout
   * - ``hbm_rail``
     - peak of the floating vdd in a 2 kV HBM discharge into the pad, vss at 0 V
     - ≤ 2 V
     - 1.894
     - 2.164 (ff_cold)
     - **unmet (pending)**
     - extracted layout
   * - ``hbm_clamp_devices``
     - largest voltage across two terminals of any clamp device in the same discharge
     - ≤ 4 V
     - 1.894
     - 2.164 (ff_cold)
     - met
     - extracted layout
   * - ``hbm_powered_rail``
     - peak of vdd in a 2 kV HBM discharge into the pad of the powered IP, supply behind rsup ohm and the bond wire, iref from the bench's pMOS mirror set by 4.9 kohm, about 100 uA at 1.2 V rather than the operating 200 uA (rsup = 1 and 5 and 20)
     - ≤ 2 V
     - 1.792 to 1.905
     - 1.984 (ff_cold rsup=5)
     - met
     - extracted layout
   * - ``hbm_powered_clamp_devices``
     - largest voltage across two terminals of any clamp device in the same discharge, iref from the bench's pMOS mirror set by 4.9 kohm, about 100 uA at 1.2 V rather than the operating 200 uA (rsup = 1 and 5 and 20)
     - ≤ 4 V
     - 1.868 to 1.905
     - 1.984 (ff_cold rsup=5)
     - met
     - extracted layout
   * - ``hbm_powered_vgs``
     - largest M1 gate-to-source voltage in the same discharge, iref from the bench's pMOS mirror set by 4.9 kohm, about 100 uA at 1.2 V rather than the operating 200 uA (rsup = 1 and 5 and 20)
     - ≤ 4 V
     - 3.543 to 3.568
     - 3.797 (ss_cold rsup=1)
     - met
     - extracted layout
   * - ``hbm_powered_release``
     - change of the clamp's current 6 us after a 2 kV HBM discharge into the powered IP, iref from the bench's pMOS mirror set by 4.9 kohm, about 100 uA at 1.2 V rather than the operating 200 uA (rsup = 1 and 5 and 20)
     - ≤ 1 uA
     - 0.005771 to 0.04455
     - 0.7350 (ss_cold rsup=20)
     - met
     - extracted layout
   * - ``supply_edge_on_time``
     - time the clamp is on (gc over half the rail) after a supply edge from 0 V to vdd through rsup ohm, iref from the bench's pMOS mirror set by 4.9 kohm, about 100 uA at 1.2 V rather than the operating 200 uA (rsup = 0 and 5 and 20, trise = 10n and 100n)
     - ≤ 1 us
     - 0.5009 to 0.6172
     - 0.7457 (ss_hot rsup=20 trise=10n)
     - met
     - extracted layout
   * - ``supply_edge_vdd``
     - lowest vdd from 1 us after the start of the same edge to 10 us, iref from the bench's pMOS mirror set by 4.9 kohm, about 100 uA at 1.2 V rather than the operating 200 uA (rsup = 0 and 5 and 20, trise = 10n and 100n)
     - ≥ 1 V
     - 1.134 to 1.200
     - 1.010 (ss_hot rsup=20 trise=100n)
     - met
     - extracted layout
   * - ``hot_plug_release``
     - change of the clamp's current 9 us after the same edge, against a 1 us ramp, iref from the bench's pMOS mirror set by 4.9 kohm, about 100 uA at 1.2 V rather than the operating 200 uA (rsup = 0 and 5 and 20, trise = 10n and 100n)
     - ≤ 1 uA
     - 2.044e-05 to 0.0004585
     - 0.0004585 (tt rsup=0 trise=10n)
     - met
     - extracted layout
   * - ``esd_powered_pd``
     - largest M1 gate-to-source voltage, 1.3 A pulse into the pad (positive, returning through the vdd pin) of the powered IP, supply behind 5 ohm, iref from the bench's pMOS mirror set by 4.9 kohm, about 100 uA at 1.2 V rather than the operating 200 uA
     - ≤ 4 V
     - 3.783
     - 3.836 (ss_cold)
     - met
     - extracted layout
   * - ``esd_powered_ps``
     - largest M1 gate-to-source voltage, 1.3 A pulse into the pad (positive, returning through vss) of the powered IP, supply behind 5 ohm, iref from the bench's pMOS mirror set by 4.9 kohm, about 100 uA at 1.2 V rather than the operating 200 uA
     - ≤ 4 V
     - 3.785
     - 3.987 (ss_cold)
     - met
     - extracted layout
   * - ``esd_powered_nd``
     - largest M1 gate-to-source voltage, 1.3 A pulse into the pad (negative, returning through the vdd pin) of the powered IP, supply behind 5 ohm, iref from the bench's pMOS mirror set by 4.9 kohm, about 100 uA at 1.2 V rather than the operating 200 uA
     - ≤ 4 V
     - 1.758
     - 1.765 (ss_cold)
     - met
     - extracted layout
   * - ``esd_powered_ns``
     - largest M1 gate-to-source voltage, 1.3 A pulse into the pad (negative, returning through vss) of the powered IP, supply behind 5 ohm, iref from the bench's pMOS mirror set by 4.9 kohm, about 100 uA at 1.2 V rather than the operating 200 uA
     - ≤ 4 V
     - 1.760
     - 1.767 (ss_cold)
     - met
     - extracted layout
   * - ``esd4kv_pd``
     - peak \|Vgs\| of M1, 2.67 A pulse, positive pulse, VDD grounded, VSS floating (ipk = 2.67)
     - ≤ 4 V
     - 3.460
     - 3.514 (ss_cold ipk=2.67)
     - met
     - extracted layout
   * - ``esd4kv_ps``
     - peak \|Vgs\| of M1, 2.67 A pulse, positive pulse, VSS grounded, VDD floating (ipk = 2.67)
     - ≤ 4 V
     - 5.296
     - 5.669 (ss_hot ipk=2.67)
     - **unmet (pending)**
     - extracted layout
   * - ``esd4kv_nd``
     - peak \|Vgs\| of M1, 2.67 A pulse, negative pulse, VDD grounded, VSS floating (ipk = 2.67)
     - ≤ 4 V
     - 3.812
     - 3.872 (ss_cold ipk=2.67)
     - met
     - extracted layout
   * - ``esd4kv_ns``
     - peak \|Vgs\| of M1, 2.67 A pulse, negative pulse, VSS grounded, VDD floating (ipk = 2.67)
     - ≤ 4 V
     - 3.821
     - 3.881 (ss_cold ipk=2.67)
     - met
     - extracted layout
   * - ``esd4kv_powered_pd``
     - largest M1 gate-to-source voltage, 2.67 A pulse into the pad (positive, returning through the vdd pin) of the powered IP, supply behind 5 ohm, iref from the bench's pMOS mirror set by 4.9 kohm, about 100 uA at 1.2 V rather than the operating 200 uA (ipk = 2.67)
     - ≤ 4 V
     - 5.266
     - 5.331 (ss_cold ipk=2.67)
     - **unmet (pending)**
     - extracted layout
   * - ``esd4kv_powered_ps``
     - largest M1 gate-to-source voltage, 2.67 A pulse into the pad (positive, returning through vss) of the powered IP, supply behind 5 ohm, iref from the bench's pMOS mirror set by 4.9 kohm, about 100 uA at 1.2 V rather than the operating 200 uA (ipk = 2.67)
     - ≤ 4 V
     - 5.549
     - 5.890 (ss_hot ipk=2.67)
     - **unmet (pending)**
     - extracted layout
   * - ``esd4kv_powered_nd``
     - largest M1 gate-to-source voltage, 2.67 A pulse into the pad (negative, returning through the vdd pin) of the powered IP, supply behind 5 ohm, iref from the bench's pMOS mirror set by 4.9 kohm, about 100 uA at 1.2 V rather than the operating 200 uA (ipk = 2.67)
     - ≤ 4 V
     - 3.237
     - 3.243 (ss_hot ipk=2.67)
     - met
     - extracted layout
   * - ``esd4kv_powered_ns``
     - largest M1 gate-to-source voltage, 2.67 A pulse into the pad (negative, returning through vss) of the powered IP, supply behind 5 ohm, iref from the bench's pMOS mirror set by 4.9 kohm, about 100 uA at 1.2 V rather than the operating 200 uA (ipk = 2.67)
     - ≤ 4 V
     - 3.242
     - 3.248 (ss_hot ipk=2.67)
     - met
     - extracted layout
   * - ``hbm4kv_rail``
     - peak of the floating vdd in a 4 kV HBM discharge into the pad, vss at 0 V (hbm = 4k)
     - ≤ 2 V
     - 2.061
     - 2.675 (ff_cold hbm=4k)
     - **unmet (pending)**
     - extracted layout
   * - ``hbm4kv_vgs``
     - largest M1 gate-to-source voltage in the same discharge (hbm = 4k)
     - ≤ 4 V
     - 4.904
     - 5.255 (ss_hot hbm=4k)
     - **unmet (pending)**
     - extracted layout
   * - ``hbm4kv_powered_rail``
     - peak of vdd in a 4 kV HBM discharge into the pad of the powered IP, supply behind rsup ohm and the bond wire, iref from the bench's pMOS mirror set by 4.9 kohm, about 100 uA at 1.2 V rather than the operating 200 uA (hbm = 4k, rsup = 1 and 5 and 20)
     - ≤ 2 V
     - 1.890 to 1.951
     - 2.179 (ss_hot hbm=4k rsup=20)
     - **unmet (pending)**
     - extracted layout
   * - ``hbm4kv_powered_vgs``
     - largest M1 gate-to-source voltage in the same discharge, iref from the bench's pMOS mirror set by 4.9 kohm, about 100 uA at 1.2 V rather than the operating 200 uA (hbm = 4k, rsup = 1 and 5 and 20)
     - ≤ 4 V
     - 4.920 to 5.066
     - 5.431 (ss_hot hbm=4k rsup=20)
     - **unmet (pending)**
     - extracted layout
   * - ``esd_tone_current``
     - magnitude of the mean current of the pad's ESD network with a +10 dBm 5.8 GHz tone from 50 ohm, pad at 0 V DC, over 58 periods
     - ≤ 10 uA
     - 1.198
     - 1.474 (ss_cold)
     - met
     - extracted layout
   * - ``esd_pad_leakage``
     - current into the pad's ESD network with the pad held at vdd (its highest allowed DC), core alone, mean over 4 to 5 us (temp = 85, vdd = 1.32)
     - ≤ 1 uA
     - 4.354e-06
     - 4.355e-06 (ff_cold temp=85 vdd=1.32)
     - met
     - extracted layout
   * - ``nf_tt``
     - noise figure at 5.8 GHz, extracted core with the input pair's resistance, after the network's re-solve (tt only)
     - ≤ 2.3 dB
     - 2.600
     - 2.600 (tt)
     - **unmet (pending)**
     - extracted layout
   * - ``hbm_repeat_rail``
     - peak of the floating vdd in a second 2 kV HBM discharge 20 us after the first
     - ≤ 2 V
     - 2.602
     - 2.764 (ff_cold)
     - **unmet (pending)**
     - extracted layout
   * - ``off_current``
     - current drawn from vdd with iref open (1 Gohm to vss), clamp included, mean over the last 1 us of a 200 us transient (temp = 85, vdd = 1.32)
     - ≤ 15 uA
     - 1.816
     - 9.095 (ff_cold temp=85 vdd=1.32)
     - met
     - extracted layout
   * - ``wake_time``
     - M1's current within 1% of its final value, counted from iref's step or the supply ramp's start, whichever is later (tref = 0 and 8 and 30)
     - ≤ 2 us
     - 0.6200 to 1.316
     - 1.516 (ss_cold tref=0)
     - met
     - extracted layout

.. end rows

Curves
------

.. figure:: img/rf_corners.png

   S21, S11, S22 and NF from 3 to 9 GHz at the five corners, extracted core. S-parameters from
   the sp bench, NF from the noise bench (source at 290 K) of the same sign-off run. The grey band
   is 5.7 to 5.9 GHz and the dashed lines are the limits.

.. figure:: img/s11_lg.png

   S11 with LG at 0.85, 1 and 1.15 of nominal, extracted core (sp and sp_lg benches of the
   sign-off run). Lines are tt, and each shaded band spans the five corners.

ESD
---

Each ESD row drives a 1.3 A pulse (10 ns rise, 100 ns flat, 10 ns fall, from an ideal current
source) into rfin of the unpowered IP, with one rail at 0 V and the other floating. The figure
judged is M1's peak gate-source voltage. The current takes one of four paths:

- PD: D_T forward from the pad into the grounded vdd.
- PS: D_T forward into the floating vdd, then the clamp from vdd to vss. It sees the largest Vgs.
- ND: from the grounded vdd through the clamp to the floating vss, then D_B forward to the pad.
- NS: D_B forward from the grounded vss to the pad.

These are simulations of the extracted core with its coils and decap, not measurements or a
qualification.

.. begin esd (generated by tools/datasheet.py from the esd benches of the sign-off run; not edited by hand)

.. list-table::
   :header-rows: 1
   :widths: 6 26 14 12 14 12 10

   * - mode
     - pulse and rails
     - M1 peak Vgs, V (worst)
     - pad peak, V (worst)
     - floating rail peak, V (worst)
     - clamp on, ns (longest)
     - limit on Vgs
   * - PD
     - positive pulse, VDD grounded, VSS floating
     - 2.217 (ss_cold)
     - 2.310 (ss_cold)
     - 0.08010 (ff_cold)
     - not in the path
     - ≤ 4 V
   * - PS
     - positive pulse, VSS grounded, VDD floating
     - 3.584 (ss_hot)
     - 3.724 (ss_hot)
     - 1.537 (ss_hot)
     - 122.8
     - ≤ 4 V
   * - ND
     - negative pulse, VDD grounded, VSS floating
     - 2.419 (ss_cold)
     - 4.000 (ss_hot)
     - 1.537 (ss_hot)
     - 123.0
     - ≤ 4 V
   * - NS
     - negative pulse, VSS grounded, VDD floating
     - 2.425 (ss_cold)
     - 2.540 (ss_cold)
     - 0.009885 (ff_cold)
     - not in the path
     - ≤ 4 V

.. end esd

The project's rows esd_powered_pd, _ps, _nd and _ns drive the same four pulses into the powered
IP: the supply behind 5 ohm and the 1 nH, 0.1 ohm bond wire, 50 ohm on rfout and no source on
the pad. The powered HBM rows and the supply-edge rows feed the supply the same way, behind 1 to
20 ohm and 0 to 20 ohm. In these three benches (esd_powered, hbm_powered and supply_edge) iref
comes from a pMOS mirror on the bench's supply set by 4.9 kohm, about 100 uA at 1.2 V and
falling with the supply, rather than the operating 200 uA. M1's gate rests at vg1, which rises
with the bias, and the pad's step adds to it through LG and Cdc, so these rows read the IP below
its operating bias. With iref at 200 uA the powered PS pulse takes M1's gate-source voltage
above 4.0 V at ss_cold and ss_hot, and supply_edge_vdd falls below 1.0 V at ss_hot with the
supply behind 20 ohm, across which the IP's larger current drops more (the two decks with iref
from an ideal 200 uA source, extracted core, run outside the sign-off on 2026-12-23). The ESD
rows of the specification are the four unpowered modes above, and they are met; the powered rows
are the project's own.

The HBM case is a 2 kV human-body-model discharge (100 pF, 1.5 kohm, 7.5 uH, about 1.3 A peak)
into rfin in the PS mode. The clamp must hold the floating rail for the whole discharge, let go
of a powered rail afterwards, and hold again for a second discharge on a rail the first left
charged.

.. begin hbm (generated by tools/datasheet.py from the hbm benches of the sign-off run; not edited by hand)

.. list-table::
   :header-rows: 1
   :widths: 16 44 10 16 10

   * - row
     - figure
     - tt
     - worst (where)
     - limit
   * - ``hbm_rail``
     - peak of the floating vdd in a 2 kV HBM discharge into the pad, vss at 0 V
     - 1.894
     - 2.164 (ff_cold)
     - ≤ 2 V
   * - ``hbm_clamp_devices``
     - largest voltage across two terminals of any clamp device in the same discharge
     - 1.894
     - 2.164 (ff_cold)
     - ≤ 4 V
   * - ``hbm_repeat_rail``
     - peak of the floating vdd in a second 2 kV HBM discharge 20 us after the first
     - 2.602
     - 2.764 (ff_cold)
     - ≤ 2 V
   * - ``hbm_powered_release``
     - change of the clamp's current 6 us after a 2 kV HBM discharge into the powered IP, iref from the bench's pMOS mirror set by 4.9 kohm, about 100 uA at 1.2 V rather than the operating 200 uA
     - 0.005771 to 0.04455
     - 0.7350 (ss_cold rsup=20)
     - ≤ 1 uA
   * - ``hot_plug_release``
     - change of the clamp's current 9 us after the same edge, against a 1 us ramp, iref from the bench's pMOS mirror set by 4.9 kohm, about 100 uA at 1.2 V rather than the operating 200 uA
     - 2.044e-05 to 0.0004585
     - 0.0004585 (tt rsup=0 trise=10n)
     - ≤ 1 uA
   * - printed
     - peak abs(Vgs) of M1 in the discharge into the unpowered IP
     - 3.304
     - 3.453 (ss_cold)
     - no row

.. end hbm

.. figure:: img/esd_ps.png

   PS mode: pad, floating vdd and M1's gate-source voltage at tt (solid) and at the row's worst
   corner (dashed), extracted core (esd_ps bench of the sign-off run). The dotted line is 4.0 V.

.. figure:: img/hbm.png

   2 kV HBM into rfin, PS mode: the same three voltages at tt and at the worst corner of the
   hbm_rail row (hbm bench of the sign-off run).

At 2.67 A (4 kV HBM)
~~~~~~~~~~~~~~~~~~~~

The same four pulses are run at 2.67 A, the peak of a 4 kV HBM discharge, into the unpowered IP
and into the powered IP with its supply behind 5 ohm, together with the 4 kV discharge itself.
These rows are the project's own. The bipolar, diode and MOS cards of the kit are fitted at small
currents and model no snapback or thermal failure, so figures at amperes are simulations of
those cards, not a rating, and the IP is rated for the 1.3 A rows above only.

D_B is three diodevss_4kv, so the negative modes hold at 2.67 A. The positive modes do not. In PS
the current crosses D_T and then the clamp, whose drop alone is about 2.1 to 2.3 V at 2.67 A, and
in the powered PD the pad rides on the supply plus D_T's drop. No direct path from the pad to vss
was found on the kit's cards that carries 2.67 A within 100 fF and 0.2 mS of added pad
admittance (doc/notes/esd-4kv-candidates.md, doc/notes/pnpn-lvs.md).

.. begin esd4kv (generated by tools/datasheet.py from the esd and hbm benches of the sign-off run; not edited by hand)

.. list-table::
   :header-rows: 1
   :widths: 16 40 9 15 8 12

   * - row
     - figure
     - tt
     - worst (where)
     - limit
     - status
   * - ``esd4kv_pd``
     - peak \|Vgs\| of M1, 2.67 A pulse, positive pulse, VDD grounded, VSS floating
     - 3.460
     - 3.514 (ss_cold ipk=2.67)
     - ≤ 4 V
     - met
   * - ``esd4kv_ps``
     - peak \|Vgs\| of M1, 2.67 A pulse, positive pulse, VSS grounded, VDD floating
     - 5.296
     - 5.669 (ss_hot ipk=2.67)
     - ≤ 4 V
     - **unmet (pending)**
   * - ``esd4kv_nd``
     - peak \|Vgs\| of M1, 2.67 A pulse, negative pulse, VDD grounded, VSS floating
     - 3.812
     - 3.872 (ss_cold ipk=2.67)
     - ≤ 4 V
     - met
   * - ``esd4kv_ns``
     - peak \|Vgs\| of M1, 2.67 A pulse, negative pulse, VSS grounded, VDD floating
     - 3.821
     - 3.881 (ss_cold ipk=2.67)
     - ≤ 4 V
     - met
   * - ``esd4kv_powered_pd``
     - largest M1 gate-to-source voltage, 2.67 A pulse into the pad (positive, returning through the vdd pin) of the powered IP, supply behind 5 ohm, iref from the bench's pMOS mirror set by 4.9 kohm, about 100 uA at 1.2 V rather than the operating 200 uA
     - 5.266
     - 5.331 (ss_cold ipk=2.67)
     - ≤ 4 V
     - **unmet (pending)**
   * - ``esd4kv_powered_ps``
     - largest M1 gate-to-source voltage, 2.67 A pulse into the pad (positive, returning through vss) of the powered IP, supply behind 5 ohm, iref from the bench's pMOS mirror set by 4.9 kohm, about 100 uA at 1.2 V rather than the operating 200 uA
     - 5.549
     - 5.890 (ss_hot ipk=2.67)
     - ≤ 4 V
     - **unmet (pending)**
   * - ``esd4kv_powered_nd``
     - largest M1 gate-to-source voltage, 2.67 A pulse into the pad (negative, returning through the vdd pin) of the powered IP, supply behind 5 ohm, iref from the bench's pMOS mirror set by 4.9 kohm, about 100 uA at 1.2 V rather than the operating 200 uA
     - 3.237
     - 3.243 (ss_hot ipk=2.67)
     - ≤ 4 V
     - met
   * - ``esd4kv_powered_ns``
     - largest M1 gate-to-source voltage, 2.67 A pulse into the pad (negative, returning through vss) of the powered IP, supply behind 5 ohm, iref from the bench's pMOS mirror set by 4.9 kohm, about 100 uA at 1.2 V rather than the operating 200 uA
     - 3.242
     - 3.248 (ss_hot ipk=2.67)
     - ≤ 4 V
     - met
   * - ``hbm4kv_rail``
     - peak of the floating vdd in a 4 kV HBM discharge into the pad, vss at 0 V
     - 2.061
     - 2.675 (ff_cold hbm=4k)
     - ≤ 2 V
     - **unmet (pending)**
   * - ``hbm4kv_vgs``
     - largest M1 gate-to-source voltage in the same discharge
     - 4.904
     - 5.255 (ss_hot hbm=4k)
     - ≤ 4 V
     - **unmet (pending)**
   * - ``hbm4kv_powered_rail``
     - peak of vdd in a 4 kV HBM discharge into the pad of the powered IP, supply behind rsup ohm and the bond wire, iref from the bench's pMOS mirror set by 4.9 kohm, about 100 uA at 1.2 V rather than the operating 200 uA
     - 1.890 to 1.951
     - 2.179 (ss_hot hbm=4k rsup=20)
     - ≤ 2 V
     - **unmet (pending)**
   * - ``hbm4kv_powered_vgs``
     - largest M1 gate-to-source voltage in the same discharge, iref from the bench's pMOS mirror set by 4.9 kohm, about 100 uA at 1.2 V rather than the operating 200 uA
     - 4.920 to 5.066
     - 5.431 (ss_hot hbm=4k rsup=20)
     - ≤ 4 V
     - **unmet (pending)**

.. end esd4kv

.. figure:: img/esd_4kv.png

   PS mode at tt: pad (dashed) and M1's gate-source voltage (solid) for the locked 1.3 A pulse
   and the same shape at 2.67 A, extracted core (esd_ps bench of the sign-off run). The dotted line
   is 4.0 V.

.. figure:: img/esd_candidates.png

   Candidates for 2.67 A on the kit's cards (``make candidates``, schematic, no wiring): pad
   voltage at 2.67 A against the pad capacitance each adds at 5.8 GHz, worst corner.

Linearity
---------

The iip3 row above is the model's. The transistors' own IIP3 and input P1dB are measured by the
two-tone and compression benches outside the sign-off run (``make linearity``, 2026-12-22), with
tones at 5.7975 and 5.8025 GHz at -38 dBm each and a single 5.8 GHz tone stepped from -30 dBm.
The table below was measured on the core before its input stage was redrawn (M1 as 60 fingers
of 3.66 um, Cdc 1.8 pF). On the present extracted core the input P1dB at tt is −13.9 dBm, and
the two-tone bench gives no transistor IIP3: its IM3 products at −38 dBm a tone lie within 20 dB
of the run's numerical floor, which its post refuses (doc/notes/linearity.md).

.. list-table::
   :header-rows: 1
   :widths: 14 18 20 20 20

   * - corner
     - netlist
     - IIP3, transistors (dBm)
     - IIP3, model (dBm)
     - input P1dB (dBm)
   * - tt
     - extracted layout
     - -3.96
     - -3.36
     - -15.8
   * - ss_hot
     - extracted layout
     - -4.80
     - -4.35
     - not run
   * - ff_cold
     - extracted layout
     - -3.03
     - -1.92
     - not run

The IM3 products rise by 3.03 to 3.05 dB per dB of tone power from -38 to -33 dBm. The model's
figures come from the model bench of the same netlist (``signoff sim signoff/matchguard.toml
model``).

Noise parameters and Touchstone files
-------------------------------------

`make touchstone` writes build/touchstone/matchguard_CORNER.s2p for each corner: the whole IP
between 50 ohm ports (port 1 at rfin behind an ideal 100 nF capacitor, port 2 at rfout, supply
through the 1 nH bond wire, iref from an ideal 200 uA source), from 0.1 to 20 GHz in 50 MHz
steps, with a noise block (NFmin, the optimum source reflection and Rn). It runs the bench
``touchstone`` on the extracted core. ngspice gives NFmin and Rn against a source at the circuit's
own temperature, and the files hold them referred to 290 K, as Touchstone expects (the
conversion is in doc/notes/touchstone-noise.md). The files are not committed.

.. begin noise (generated by tools/datasheet.py from build/touchstone; not edited by hand)

.. list-table::
   :header-rows: 1
   :widths: 12 12 10 18 18 14

   * - corner
     - NFmin (dB)
     - Rn (ohm)
     - Γopt
     - NF, 50 ohm source (dB)
     - NF row (dB)
   * - ``tt``
     - 1.936
     - 10.50
     - 0.472 ∠ 121.3°
     - 2.594
     - 2.600
   * - ``ss_hot``
     - 2.373
     - 12.75
     - 0.481 ∠ 124.4°
     - 3.158
     - 3.165
   * - ``ss_cold``
     - 1.528
     - 8.06
     - 0.465 ∠ 120.2°
     - 2.063
     - 2.068
   * - ``ff_cold``
     - 1.535
     - 8.22
     - 0.452 ∠ 118.6°
     - 2.035
     - 2.040
   * - ``ff_hot``
     - 2.410
     - 13.09
     - 0.460 ∠ 123.0°
     - 3.125
     - 3.132

.. end noise

The NF for a 50 ohm source follows from the noise parameters, and the last column is the nf row
of the sign-off run (the noise bench's .noise analysis), for comparison.

Power-down
----------

The IP has no enable pin. The reference current is its enable: with iref open (high impedance,
1 Gohm or more to vss) the replica carries no current, vg1 and M1's gate fall to about 20 mV, and
M1 and M2 are off. A foot device under the cascode-gate follower MP, gated by vg1, opens MP's
branch, so vg2 rises to vddc and Rp no longer carries current. vdd stays on, so the clamp
remains armed and draws its rest leakage. Restoring the reference current wakes the IP. No
sequencing against vdd is needed: the reference may be present before vdd rises, arrive after
it, or be removed and restored with vdd on. While vdd is off, the pin rises to the reference
source's compliance, which must stay within the supply range (the benches limit it to 0.15 V
below a rail at vdd).

The rows ``off_current`` (at most 15 uA drawn from vdd at 85 C and 1.32 V, clamp leakage
included) and ``wake_time`` (M1's current within 1% of its final value inside 2 us, for each
arrival order) are in the rows table above. The off current and wake figures below come from
``signoff run signoff/matchguard.toml`` on 2026-12-23, and the S-parameters from ``signoff sim
signoff/matchguard.toml rf_max sp_off --samples 0 -j 6`` on the same extraction, the core
extracted with the foot and the redesigned clamp (decap as schematic, coils as Q = 10 models). At the off row's 85 C and 1.32 V the ss corners
share one set of models, as do the ff corners, so ss_hot and ss_cold read the same, as do ff_hot
and ff_cold.

The off current is at most 9.1 uA against 15 uA. At ff the clamp's rest leakage is 8.3 uA of it
(the clamp_leakage row) and M1's drain current 0.73 uA. Without the foot MP was fully on with
iref open and the off current was 70 to 105 uA (doc/notes/powerdown.md).

.. list-table:: Power-down and wake, extracted core
   :header-rows: 1
   :widths: 12 16 14 18 18 22

   * - corner
     - off current at 85 C, 1.32 V (uA)
     - vg2 off (V)
     - wake, iref before vdd (us)
     - wake, iref 5 us after vdd (us)
     - wake, iref restored after 20 us off (us)
   * - ``tt``
     - 1.82
     - 1.320
     - 1.316
     - 0.658
     - 0.620
   * - ``ss_hot``
     - 0.183
     - 1.320
     - 1.502
     - 0.804
     - 0.756
   * - ``ss_cold``
     - 0.183
     - 1.320
     - 1.518
     - 0.824
     - 0.736
   * - ``ff_cold``
     - 9.1
     - 1.320
     - 1.150
     - 0.536
     - 0.502
   * - ``ff_hot``
     - 9.1
     - 1.320
     - 1.134
     - 0.530
     - 0.520

The off current is the mean of vdd's current over the last 1 us of a 200 us transient after a
1 us supply ramp (powerdown bench). Every labelled net of the core is printed at the end with its
change over that last microsecond, and none moved by more than 25 uV. In the off state g1 and
vg1 sit at 18 to 25 mV, s at vss, d, vddc and vg2 at the rail, and the clamp's gc below 15 uV.
The wake time is counted from iref's step, or from the start of the 1 us supply ramp when iref
is there first, and the clamp's gate stays below 0.25 of the rail in every wake run (the clamp
fires at half). The wake time with iref present before vdd is the start-up time.

.. list-table:: S-parameters with iref open, 5.8 GHz, extracted core (sp_off bench)
   :header-rows: 1
   :widths: 12 16 16 16 20 20

   * - corner
     - S11 (dB)
     - S12 (dB)
     - S21 (dB)
     - largest S11, 5.7 to 5.9 GHz (dB)
     - largest S12, 5.7 to 5.9 GHz (dB)
   * - ``tt``
     - -1.41
     - -22.5
     - -22.5
     - -1.31
     - -22.2
   * - ``ss_hot``
     - -1.34
     - -23.1
     - -23.1
     - -1.24
     - -22.9
   * - ``ss_cold``
     - -1.38
     - -22.9
     - -22.9
     - -1.28
     - -22.7
   * - ``ff_cold``
     - -1.51
     - -21.9
     - -21.9
     - -1.40
     - -21.6
   * - ``ff_hot``
     - -1.45
     - -22.1
     - -22.1
     - -1.34
     - -21.7

With the amplifier off the input is mismatched, and the reverse isolation equals the forward
transfer, because the path is passive. On the schematic S12 is -52 to -54 dB. The extracted
core's wiring couples g1 and g to d (3.6 and 1.4 fF), and these two capacitors alone bring the
schematic to about -30 dB at tt.

Layout
------

.. begin layout (generated by tools/datasheet.py from build/gds/core.gds; not edited by hand)

The drawn core measures 273.2 x 311.6 um (85,117 um²), from the bounding box of
build/gds/core.gds.

.. end layout

.. figure:: img/core_layout.png
   :width: 50%

   The drawn core (layout/core.py, picture by doc/plots/layout_png.py). The pad edge is on the
   left: the pad bar over the ESD column (D_B below, D_T above), then the clamp's MC. The
   cascode and the bias are at the bottom, Cdc's two cells at the lower right, and the clamp's
   driver, detector and hold timer above the cascode. The floorplan is described in
   doc/notes/core-layout.md.

Regenerating
------------

`make datasheet` runs `make extract`, then ``signoff run signoff/matchguard.toml``, the
``touchstone`` bench and doc/plots/layout_png.py, and rewrites the generated regions of this file
and the PNGs in doc/img with tools/datasheet.py.
