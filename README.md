# gazlna

gazlna is a 2.44 GHz low-noise amplifier hard block on IHP SG13G2 for the receiver of an IEEE 802.15.4 sensor node. It is an inductively degenerated cascode of thin-oxide NMOS (sg13_lv_nmos, rfmode = 1) that runs from 1.2 V (1.08 to 1.32 V) over -20 to 85 C and drives the sources of a passive mixer through a coupling capacitor. A series inductor Lm between the drain of the input device and the source of the cascode forms a pi with two cap_cmim capacitors and resonates just above the band, so that the cascode adds little noise. The four coils are lumped models with Q = 10 at 2.44 GHz and lie outside the drawn core. The core (lna_core) is drawn from the kit's PCells by a script, is clean in the kit's DRC and LVS decks, and every row of the specification is judged on its extraction. This circuit, the first part of the fourth release, draws 1.04 mW at tt with a noise figure of 3.09 dB and 23.3 dB of gain, a figure of merit of 10.75 against 6.6 for the optimized LNA of the reference paper, keeps S11 at -8.19 dB or below with every coil 10 % off in both gain modes at every corner, has a 13.9 to 14.6 dB gain step, states the largest safe input of each mode from the kit's own limits (-26 dBm in high gain, -8 dBm in low gain over the corners run), and carries the kit's 2 kV ESD diodes at rfin.

## 1 Block diagram

The signal path and the bias are shown below.

```
                lna_input                     lna_cascode            lna_tank
         Lg      Cin                 Lm                        vdd --+-------+------+
rfin --(coil)-lg--||--g1--+   d1---(coil)---s2--+                 Ld      Rdeq     Ct
  |                       |    |             |   |                 |       |       |
                          |    |             |   |                 |       |       |
                   M1 gate|   Cd1           Cs2  M2 sources  d2 ---+-------+-------+--||-- rfout
          vb1 --Rb--------+    |             |   main unit, gate vb2    |          Cc   (mixer)
                   M1 source = ls            |   high-gain units, gate vbh, drains on d2
                   ls --(coil Ls)-- vss     vss  steering units, gate vbl, drains on vdd
iref, en --> lna_bias (replica of M1 and M2, enable) --> vb1, vb2 (Cbyp to vss)
hg, en --> lna_step (NAND, transmission gates) --> vb2 to vbh (hg high) or to vbl (hg low)
rfin: diodevdd_2kv to vdd and diodevss_2kv to vss (the kit's ESD pair, in gazlna)
```

The blocks are listed in the next table. Every MOS of M1, M2 and their replicas is made of 4 um fingers at L = 0.13 um.

| block | file | contents | ports |
|---|---|---|---|
| coil | spice/coil.spice | L with series R = 2 pi 2.44 GHz L / 10 | a b (l) |
| lna_input | spice/lna_input.spice | M1 (12 x 4 fingers, 192 um), Cin (3 pF), Rb (16 kohm), Cd1 (0.50 pF), Cex (0.05 pF from g1 to ls) | lg ls d1 vb1 vss |
| lna_cascode | spice/lna_cascode.spice | M2 as eleven units of 8 fingers (one main, five high-gain, five steering), Cs2 (0.95 pF), Cbyp (2.9 pF) | s2 d2 vb2 vbh vbl vdd vss |
| lna_tank | spice/lna_tank.spice | Rdeq (2.0 kohm, rppd 4 um by 30 um), Ct, Cc | d2 rfout vdd vss |
| lna_bias | spice/lna_bias.spice | reference mirror (5 uA to each branch), replica of M1 at 1/9.6 (5 fingers, 83 uA) and of the six conducting units of M2 at 1/12 (4 fingers), 25 uA vb2 source and diode, start-up clamp, enable gates | iref en vb1 vb2 vdd vss |
| lna_step | spice/lna_step.spice | NAND of hg and en, inverter, transmission gates from vb2 to vbh and vbl (120 um PMOS halves), pull-downs of the idle group | hg en vb2 vbh vbl vdd vss |
| lna_core | spice/lna_core.spice | the five blocks; the drawn core | lg ls d1 s2 d2 rfout iref en hg vdd vss |
| gazlna | spice/gazlna.spice | lna_core, the coils Lg = 11.0 nH, Ls = 1.95 nH, Lm = 7 nH, Ld = 4.8 nH, and the kit's diodevdd_2kv and diodevss_2kv at rfin (pins VDD PAD VSS) | rfin rfout iref en hg vdd vss |

The pins of gazlna are listed below.

| pin | direction | function |
|---|---|---|
| rfin | in | RF input from a 50 ohm source, AC coupled inside the block; the kit's ESD pair sits on it, and the diode to vdd needs the pad ring's supply clamp |
| rfout | out | mixer node, through Cc; its DC level is set by the mixer |
| iref | in | 10 uA reference current sunk by the block; it rises to the reference's supply when en is low |
| en | in | enable, active high, CMOS levels from vdd |
| hg | in | gain select, CMOS levels from vdd: high for high gain, low for low gain (about 15 dB less); it must be driven while en is high |
| vdd, vss | supply | 1.08 to 1.32 V, and ground |

spice/lna_wires.spice holds the wire loads estimated before the core was drawn. Only scripts/lm_sweep.py and scripts/sizing.py include it now, because the signed-off runs take the extracted capacitance.

## 2 Set-up

Two commands do all the set-up on a fresh machine. Both install the Python packages into build/venv.

| command | what it does |
|---|---|
| `make run` | draws and extracts the core, simulates every bench of the whole amplifier at tt and prints the results table |
| `make test` | netlists the xschem schematics, runs pytest, draws the core and writes its LEF, runs the rule script, extracts, then `signoff run` on every configuration in signoff/, writes the Touchstone views and reads them back against that run, then prints signoff/pending |

The project needs these tools on the machine: ngspice 45, xschem 3.4.7, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command of this workplace. `signoff` judges every row of the specification at every corner, and DRC, LVS and extraction of the drawn core; only its verdict SIGNOFF PASS is a sign-off. SIGNOFF OPEN means that all that failed is listed in signoff/pending. CI runs `.ci/run`, which calls `make test`. The Python packages are scikit-rf, spicelib, numpy, scipy, matplotlib, pillow, pytest, gdstk and klayout, pinned in requirements.txt, all served as named.

The other targets are listed below.

| target | what it does |
|---|---|
| `make layout` | layout/lna_core.py writes build/gds/lna_core.gds and layout/lna_core.png, then layout/lef.py writes the LEF abstract build/lef/lna_core.lef |
| `make extract` | Magic's extraction (`signoff extract`), the netlists of section 7, and layout/coupling.py, which fails when a control net has over 2 fF to a signal node |
| `make rules` | layout/rules.py measures LU.b and the wide-line spaces on the core, then layout/rules_table.py compares the table of section 4 with its output |
| `make crossings` | ac and sp in both modes on the extracted core at the corner crossings (doc/design_notes.rst, 9.7) |
| `make tradeoff` | tradeoff bench on the extracted core at tt: iref from 5 to 20 uA, supply power against gain, NF, S11 and figure of merit |
| `make esd` | esd bench on the schematic at tt: +5 and +10 dBm at rfin, peak VGS and VGD of M1 and the ESD diodes' currents (about 30 minutes) |
| `make safe-input` | safe_input command bench on the extracted core at tt, ff_cold and ss at 1.32 V and -20 C: the largest safe tone of each mode within 1 dB against the kit's limits on every terminal pair of M1 and M2 (about 8 minutes on three cores) |
| `make en-cycle` | en_cycle bench on the extracted core at tt and ss_hot: en falls in high gain, hg falls while en is low, en rises again |
| `make headroom` | saturation margins of M1, its replica and vb2's source over 30 samples at ss_cold, on the schematic |
| `make sizing` | gm/ID tables, then scripts/sizing.py sweeps M1's width at three core currents with Cex = 0 (doc/design_notes.rst, 8.2) |
| `make lm-sweep` | the interstage sweep of section 5 |
| `make symbols` | netlists xschem/gazlna_bench.sch and xschem/lna_core_ports.sch in batch into build/views/xschem/ |
| `make views` | benches/views.sp on the extracted core at the four corners, then build/views/gazlna_high_CORNER.s2p and gazlna_low_CORNER.s2p, S-parameters from 0.1 to 10 GHz and noise parameters from 2.3 to 2.6 GHz |
| `make views-check` | `make views`, then tests/test_views.py reads every file back against the ac bench's nf of the last sign-off run |
| `make datasheet` | simulates every bench on the schematic, then scripts/datasheet.py writes the plots in doc/plots/ and the results tables of doc/datasheet.rst from that run, the last sign-off run, the last `make tradeoff` and the last `make views` (about 12 minutes) |
| `make clean` | removes build/ |

## 3 Results

The table below gives every row at the four locked corners in both gain modes. The figures come from `make signoff` (`signoff run` on both configurations, SIGNOFF PASS) in the working tree on the circuit of commit fcfdca9, with lna_core simulated from its extraction written back as one device a PCell (build/extracted/lna_core_pcells.spice, section 7) and the coils from their SPICE model; the clean-clone run of `.ci/run` in section 7 gave the same verdict. signoff's own table calls these rows "met on the schematic", because the coils have no layout. doc/datasheet.rst gives the same rows on the schematic and the model from `make datasheet`, run in the working tree after it. The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C), ss_hot (1.08 V, 85 C) and ff_cold (1.32 V, -20 C). The ac and tran benches give gain against v(rfin), the compression bench against the available source voltage.

| row | limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| gain (dB), high gain | at least 10 | 23.30 | 23.35 | 22.87 | 22.57 |
| nf (dB), high gain | at most 4.5 | 3.09 | 2.70 | 3.67 | 2.61 |
| s11, 2.40 to 2.48 GHz (dB) | at most -8 | -16.4 | -19.2 | -16.7 | -17.5 |
| k, least from 0.1 to 10 GHz | above 1 | 8.61 | 9.63 | 9.55 | 7.81 |
| delta, largest from 0.1 to 10 GHz | below 1 | 0.983 | 0.981 | 0.980 | 0.985 |
| power (mW), tran | at most 3.2 | 1.039 |  |  |  |
| iip3 (dBm) | at least -15 | -2.51 |  |  |  |
| gain_lv, mean less 3 sigma of 30 samples (dB) | at least 9 |  | 23.03 | 22.51 |  |
| function_tt and function, tran gain (dB) | at least 10 | 23.31 | 22.67 | 22.18 | 22.75 |
| nf_stretch (dB) | at most 3.5 | 3.09 |  |  |  |
| model_nf (dB) | at most 0.5 | 0.002 | 0.002 | 0.002 | 0.002 |
| model_nf_low, the same in low gain (dB), own row | at most 0.5 | 0.001 | 0.004 | 0.006 | 0.003 |
| fom, gain over (NF less 1) times power, own row | at least 7 | 10.75 |  |  |  |
| power_op, ac bench's operating point (mW), own row | at most 3.2 | 1.036 |  |  |  |
| interstage resonance (GHz), own row | 2.45 to 2.8 | 2.554 | 2.477 | 2.483 | 2.636 |
| re_zin at 2.44 GHz (ohm), own row | at least 40 | 54.7 | 54.1 | 49.0 | 61.8 |
| idd_spread, sigma/mean of 30 samples, own row | at most 0.05 | 0.038 |  |  |  |
| nf_mismatch, mean plus 3 sigma of 30 samples (dB), own row | at most 4.5 |  |  | 3.83 |  |
| gain_lv_lower, gain times -1, mean plus 3 sigma of 30 samples (dB), own row | at most -9 |  | -23.03 | -22.51 |  |
| s11_coils, worst over 16 coil combinations, high gain (dB), own row | at most -8 | -8.33 | -8.69 | -8.19 | -9.13 |
| s11_coils_low, the same in low gain (dB), own row | at most -8 | -9.77 | -8.62 | -10.16 | -9.20 |
| step, high less low gain (dB), own row | 12 to 18 | 13.90 | 14.64 | 14.35 | 13.90 |
| s11_low (dB), own row | at most -8 | -19.0 | -14.5 | -19.3 | -17.8 |
| k_low, own row | above 1 | 75.9 | 85.9 | 87.0 | 66.6 |
| delta_low, own row | below 1 | 0.983 | 0.981 | 0.980 | 0.985 |
| nf_low (dB), own row | at most 12 | 9.26 | 8.96 | 10.53 | 8.13 |
| drop20, gain drop at -20 dBm, high gain (dB), own row | at most 1 | 0.073 | 0.060 | 0.045 | 0.092 |
| drop20_low, the same in low gain (dB), own row | at most 1 | 0.189 | 0.214 | 0.160 | 0.280 |
| iip3_low (dBm), own row | at least -15 | -6.98 |  |  |  |
| power_low (mW), own row | at most 3.2 | 1.038 |  |  |  |
| mode_settle, after an hg edge (us), own row | at most 1 | 0.010 | 0.011 | 0.014 | 0.008 |
| off_hg_mid, en low, hg at vdd/2 through 1 Gohm (uA), own row | at most 1 | 0.004 | 0.000 | 0.009 | 0.010 |

gain_lv and gain_lv_lower judge the same 30 samples of the ac bench's gain. In this run signoff 1.6c printed two figures a corner for gain_lv, the mean less and the mean plus three sigma (23.03 and 23.65 dB at ss_cold, 22.51 and 23.22 dB at ss_hot), and judged the minimum row on the lower, the figure in the table, which equals the mean less three sigma computed from the samples' run logs. In the third release's sign-off run it printed only the mean plus three sigma for this row (22.16 and 21.91 dB, where the samples gave 21.67 and 21.11 dB), so the own row gain_lv_lower, the ac bench's gain times -1 (gain_neg_db) at most -9 dB as the mean plus three sigma, stands in for it: -23.03 dB at ss_cold and -22.51 dB at ss_hot, the mean less three sigma of the gain with its sign changed (signoff/pending, gain_lv_statistic).

s11_coils and s11_coils_low are the worst S11 from 2.40 to 2.48 GHz over the 16 combinations of Lg, Ls, Lm and Ld at 0.9 and 1.1 times their values (coils bench, values read from the netlist with `.csparam`). The same bench gives, with the combination as digits for Lg, Ls, Lm and Ld (9 for 0.9 times, 1 for 1.1 times), the figures below in high gain; the design target of -9 dB, the centre reactance's spread of 8 ohm and the tilt of 1 dB are missed (signoff/pending).

| figure, high gain | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| worst NF over the combinations (dB) | 3.53 | 3.02 | 4.16 | 2.98 |
| least gain over the combinations (dB) | 18.74 (9199) | 17.90 (1111) | 17.76 (1111) | 17.92 (1119) |
| tilt, gain at 2.48 less 2.40 GHz, nominal coils (dB) | 1.10 | -0.74 | -0.28 | 1.29 |
| centre reactance at 2.44 GHz, high / low gain (ohm) | -8.9 / 2.8 | 1.3 / 10.1 | -5.9 / 1.8 | -5.0 / 4.9 |

The model_nf row compares the noise figure of the block-cascade model (section 7) with the whole amplifier's at each corner on the same view. The tran gain reads within 0.2 dB of the ac gain in high gain. The tran deck runs with chgtol = 1e-12 C (doc/design_notes.rst, section 1.25). The supply power of the ac bench's operating point and of the tran bench agree within 0.36 % at every corner (tran bench, power_agree_pct).

Further figures of the same run follow. At tt the block draws 0.863 mA, of which 110.7 uA is bias. The wake-up after en rises is 0.38 us at tt in both modes and 0.36 to 0.48 us at the other corners. The input 1 dB compression point is -14.7 dBm at tt in high gain and -12.6 dBm in low gain (-16.3 and -14.9 dBm at ss_cold), and the peak swing at rfout at -20 dBm in low gain is 0.087 to 0.098 V. At an hg edge vb2 moves by 8.7 % at tt and 10.0 % at most, at ff_cold (mode bench, droop_vb2_pct). With 100 fF more at rfin for the bond pad, in high gain at tt on the extraction, S11 from 2.40 to 2.48 GHz is -14.7 dB at worst (sp bench, s11_pad_db), against -16.4 dB without the pad, and NF is 3.14 dB (ac bench, nf_pad_db). These two figures come from the sign-off run of the clean-clone `.ci/run` of section 7. The noise groups of the ac bench take the flat names of the extraction, on which `layout/merge_fingers.py --as-pcells` names every capacitor and resistor after its schematic instance, so "other" holds only the 1e15 ohm ties of floating nets, under 1e-14 of F - 1. At tt in high gain the match gives 0.38 of F - 1, the gate resistance 0.028, M1's channel 0.19, the cascode group 0.12, the high-gain units 0.12, the load 0.099, the bias 0.035 and lna_step with the bench's hg resistor 0.072. `make en-cycle`, run in the working tree on the extraction of the same circuit, takes hg low while en is low, and the block wakes in low gain with a step of 14.55 dB at tt and 14.74 dB at ss_hot.

The compression bench also prints the peak of V(d2) and the least VDS of the M2 units at every level in both modes, d2 - s2 for the main and high-gain units and vdd - s2 for the steering units. The main and high-gain units have their bulk on vss, so the peak of V(d2) is their largest VDB, against the kit's 1.6 V. The next table gives the high-gain levels around -20 dBm at tt from the same run.

| input (dBm) | peak V(d2) (V) | least d2 - s2 (V) | least vdd - s2 (V) |
|---|---|---|---|
| -22.5 | 1.571 | 0.486 | 0.712 |
| -20 | 1.692 | 0.393 | 0.687 |
| -17.5 | 1.841 | 0.279 | 0.651 |
| -15 | 2.027 | 0.141 | 0.601 |

Up to -20 dBm V(d2) peaks at 1.51 V (ss_hot) to 1.81 V (ff_cold) in high gain and 1.17 to 1.41 V in low gain. Over all levels up to -5 dBm it peaks at 2.36 V at tt in high gain and 1.51 V in low gain, and the least VDS of M2 at tt is 0.035 V in high gain and 0.321 V in low gain, both at -5 dBm. The largest safe input of each mode, from every terminal pair of M1 and of every M2 unit against the kit's limits, follows.

`make safe-input` (gazlna/safe_input.py, on the extraction) drives one tone at 2.44 GHz from a 50 ohm source into the whole amplifier with the mixer load, in each mode, and brackets the largest safe input within 1 dB by bisection from -40 to +6 dBm available: each level is a transient of 14.75 ns with the tone ramped over 5 ns, and the peaks of VGS, VGD, VGB, VDS, VDB and VSB of M1 and of the main, high-gain and steering units of M2 over cycles 24 to 36 are held to the limits that the script reads from the kit's parameter file for sg13_lv_nmos (VGS_MAX to VSB_MAX, 1.6 V each). A level counts as safe only when every peak plus the run's settling uncertainty stays within its limit. It ran at tt, ff_cold and the slow process at 1.32 V and -20 C (ss_high_cold in benches/crossings.toml), in the working tree on the circuit of commit fcfdca9, in 451 s of wall time for the whole target with three corners on three cores (12 to 14 levels a corner, 22 to 42 s a level).

| corner | high gain: safe input | first level past it | low gain: safe input | first level past it |
|---|---|---|---|---|
| tt | -22 dBm | -21 dBm: VDB of M2's main unit 1.641 V | -3 dBm | -2 dBm: VGD of M1 1.638 V |
| ff_cold | -25 dBm | -24 dBm: VDB of M2's main unit 1.623 V | -8 dBm | -7 dBm: VDB of M2's main unit 1.611 V |
| ss, 1.32 V, -20 C | -26 dBm | -25 dBm: VDB of M2's main unit 1.606 V | -6 dBm | -5 dBm: undecided, VDB of M2's main unit 1.5997 V, within the run's 0.0032 V of uncertainty |

In high gain d2, which sits at vdd through Ld and swings above it, sets the limit at every corner, through the bulk of the main and high-gain units on vss. Above -26 dBm available the low-gain mode must be selected; it holds to -8 dBm at all three corners. The ESD diodes at rfin do not limit these swings (`make esd` on the schematic of the third release gave 0.33 and 0.49 mA through them at +5 dBm), and the diode to vdd protects against a discharge only through the pad ring's supply clamp, which the integrator must provide.

The table below sets the figure of merit of this run (ac bench, row fom, gain against v(rfin)) beside the third release's (sign-off run of `.ci/run` on commit 311e6d6) and the second release's at its nominal 10 uA (`make tradeoff` on the extraction of commit 20fe3a5), and the optimized LNA of "Design and Optimization of Ultra Low Power Low Noise Amplifier using Particle Swarm Optimization" (section 4, table 2). `make tradeoff` on this circuit, in the working tree on the extraction, reaches 11.21 at 7.1 uA (0.757 mW), where its noise figure at tt is 3.61 dB, against 11.13 for the third release (doc/design_notes.rst, 9.3); the second release, on its own sizes, reached 5.7 at most at any reference current from 5 to 20 uA.

| design | gain (dB) | NF (dB) | power (mW) | figure of merit |
|---|---|---|---|---|
| gazlna, this circuit, tt, extracted | 23.30 | 3.09 | 1.036 | 10.75 |
| gazlna, third release, tt, extracted | 20.84 | 2.88 | 1.053 | 10.56 |
| gazlna, second release, tt, extracted | 22.01 | 2.73 | 2.373 | 5.37 |
| reference paper, optimized LNA | 12.6 | 3.19 | 0.869 | 6.62 |

## 4 Layout

The core is 430.4 um by 121.0 um (52074 um2), without the coils, against 56385 um2 in the second release. M2's row holds the eleven units in the order H S H S S M H S H H S (H high-gain, S steering, M main), with the four replica fingers spread among them, so that the centroid of every group lies on the main unit. The cascode units are drawn without the PCell's Metal2 pads and contacted at the ends of their strips, source on one side and drain on the other, which keeps d2 and s2 apart (31.6 fF between them, against 127.5 fF before, doc/design_notes.rst 8.6). The bias channel holds the signal nodes at its foot under the vss track and hg, en and the logic nets at its head, and `make extract` prints at most 0.071 fF from any control net to g1, lg, d1, s2 or d2 (layout/coupling.py, which fails above 2 fF). layout/lna_core.py reads every size from the netlist, makes each distinct kit PCell once (rfnmos and rfpmos for every MOS, cmim, rppd), places M1 and M2 in two rows with their replica fingers spread among the units and two-finger dummies at the ends, and wires and labels the core with gdstk. lg, ls, d1, s2, d2 and rfout are TopMetal1 pins on the lower and right edges, and iref, en, hg, vdd and vss are Metal4 pins on the left edge.

![lna_core layout](layout/lna_core.png)

`signoff run signoff/lna_core.toml` gives SIGNOFF PASS: no violation in the kit's DRC deck, LVS matching 73 devices and 11 ports, 2032 fF of wiring capacitance, and the row core_gain met on Magic's finger-by-finger extraction (19.36 dB at ff_cold, the least of tt, ss_hot and ff_cold), in the run of section 3. The planted layout fault F3 (tests/faults/f3_track_space.patch) draws the Metal4 tracks of the bias channel 0.2 um apart, and both the kit's deck (M4.b) and `make rules` (M4.e) catch it.

`make rules` prints the figures below on the drawn core (build/gds/lna_core.gds), then layout/rules_table.py compares them with this table and fails on any difference, so the table must be updated from the output whenever the layout changes. The kit's deck does not flag the wide-line space rules (doc/design_notes.rst, section 1.15), so this script is the only check of them. A space rule with no figure names what the script found in its place.

| rule | measured | figure | limit |
|---|---|---|---|
| LU.b | farthest N+ point from a substrate tie | 2.79 um | at most 20 um |
| M1.e | space beside Metal1 wider than 0.3 um over 1 um | 0.36 um | at least 0.22 um |
| M1.f | space beside Metal1 wider than 10 um over 10 um | no line wide enough | at least 0.6 um |
| M2.e | space beside Metal2 wider than 0.39 um over 1 um | 0.29 um | at least 0.24 um |
| M2.f | space beside Metal2 wider than 10 um over 10 um | no line wide enough | at least 0.6 um |
| M3.e | space beside Metal3 wider than 0.39 um over 1 um | 0.30 um | at least 0.24 um |
| M3.f | space beside Metal3 wider than 10 um over 10 um | no line wide enough | at least 0.6 um |
| M4.e | space beside Metal4 wider than 0.39 um over 1 um | 0.40 um | at least 0.24 um |
| M4.f | space beside Metal4 wider than 10 um over 10 um | no line wide enough | at least 0.6 um |
| M5.e | space beside Metal5 wider than 0.39 um over 1 um | 0.80 um | at least 0.24 um |
| M5.f | space beside Metal5 wider than 10 um over 10 um | nothing within 2 um | at least 0.6 um |
| TM2.bR | space beside TopMetal2 wider than 5 um over 50 um | no shapes on the layer | at least 5 um |

## 5 Interstage inductor

`make lm-sweep` (scripts/lm_sweep.py) sweeps Lm from 0 to 30 nH at tt on the schematic with estimated wire loads, matches Lg and Ls again for Zin = 50 ohm at each value, and prints Re(Zin), the gain from rfin to d1, the gain and the noise shares. Lm = 0 is the ablation, with d1 and s2 joined and the pi capacitors in place. `--without-pi` drops Cd1 and Cs2 as well, which gives a plain cascode. A point without a match is printed as unmatched, with the Zin, Lg and Ls at which the Newton steps ended. The target fails only where the netlist's own Lm (coil_lm in spice/gazlna.spice, marked chosen in the table) finds no match, where a simulation fails or where a file is missing. On this circuit `make lm-sweep`, run in the working tree on the circuit of commit fcfdca9, found a match from 2 to 10 nH, 7 nH included, and took 63 s for both sweeps on two cores. At 0 nH and from 12 to 30 nH the steps end with Ls at its 0.05 nH floor and Re(Zin) at 55.6 to 110.6 ohm, so the ablation has no figure (doc/design_notes.rst, section 1.34). The table below was printed by the script at tt and with `--corner ss_hot` (Lg and Ls matched at tt), in high gain, on the same run.

| circuit | NF at tt (dB) | gain at tt (dB) | NF at ss_hot (dB) | gain at ss_hot (dB) |
|---|---|---|---|---|
| chosen pi, Lm = 7 nH | 3.088 | 23.62 | 3.636 | 23.98 |
| plain cascode, no Lm, Cd1 or Cs2 | 3.209 | 24.61 | 3.809 | 23.16 |

Against the plain cascode the resonant Lm gains 0.12 dB of noise figure at tt and 0.17 dB at ss_hot at 0.8 mA of core current, against 0.33 and 0.40 dB on the third release's circuit, whose match had no Cex. The sweep also gives 3.010 dB at tt with Lm at 8 nH; Lm stays at 7 nH, where the coils bench and the crossings of doc/design_notes.rst section 9 were run. doc/design_notes.rst (sections 3 and 8.3) gives the reasons for the choice.

## 6 Views

The views for an integrator are made by make from the signed-off netlists and layout, and doc/datasheet.rst (section 16) lists each with its source and check.

| view | file | command | check |
|---|---|---|---|
| SPICE netlists | spice/*.spice | none | LVS of the drawn core |
| GDS | build/gds/lna_core.gds | `make layout` | the kit's DRC deck and LVS, layout/rules.py |
| extracted netlists | build/extracted/lna_core*.spice | `make extract` | signoff's extraction match, layout/merge_fingers.py, layout/coupling.py |
| LEF abstract | build/lef/lna_core.lef | `make layout` | signoff's lef check in `signoff run signoff/lna_core.toml` |
| xschem symbols | xschem/gazlna.sym, xschem/lna_core.sym | `make symbols` | tests/test_symbols.py: netlisted instances against the `.subckt` ports, a swapped-pin symbol that must fail |
| Touchstone with noise | build/views/gazlna_{high,low}_CORNER.s2p | `make views` | tests/test_views.py: NF at 50 ohm within 0.01 dB of the ac bench's NF of gazlna alone (nf_block_db, the mixer fixture's noise left out) at every corner and mode |
| model | gazlna/model.py | model bench | rows model_nf and model_nf_low |

The Touchstone files hold gazlna alone, port 2 on rfout at vdd/2 without the mixer, and their noise parameters are referred to a source at 290 K. They are generated and are not committed. In `make views` after the run of section 3 their noise figure at 50 ohm lies 0.004 to 0.008 dB below the ac bench's nf in high gain and 0.038 to 0.057 dB below in low gain, the noise of the mixer fixture that the ac bench carries, and within 0.0001 dB of the bench's nf_block_db and nf_block_low_db, which leave the fixture's share of F - 1 out.

## 7 Verification

The benches are plain ngspice decks in benches/, and the figures that need spectra or matrices are measured by the package gazlna/ from the raw files that the decks write. The table below lists them with the wall time of one run at tt on the extracted core in the run of section 3, taken from the times of its files. Each run has one ngspice thread, and the other benches ran beside it on the 8 cores.

| bench | analysis | figures | time |
|---|---|---|---|
| ac | .op, .ac and .noise at 2.44 GHz in both modes, then high gain with 100 fF more at rfin | gain_db, nf_db, NF shares, power_mw, fom, VDS of M1, bias current, d(vb2)/d(vdd), Re(Zin) of both modes and their gap, nf_pad_db, s11_pad_db at 2.44 GHz | 3 s |
| sp | .sp from 0.1 to 10 GHz, port 2 at vdd/2, in both modes, then high gain with 100 fF more at rfin | s11_db (Gamma_in with port 2 open), k_min, delta_max, delta_low, their low-gain twins, s11_pad_db (worst from 2.40 to 2.48 GHz), Re(Zin) of both modes and their gap | 6 s |
| tran | en at 50 ns, -40 dBm tone at 2.44 GHz, 0.75 us, DFT over 0.6 to 0.75 us, in both modes, then the operating point with en low and hg at vdd/2 through 1 Gohm | gain_db, power_mw, wake_us and their low-gain twins, idd_off_ua, idd_off_hgmid_ua, power_op_mw and power_agree_pct from an enabled operating point | 86 s |
| iip3 | two tones at -35 and -27 dBm in high gain and at -35 dBm in low gain, 0.2 us each, DFT over 0.1 to 0.2 us | iip3_dbm, iip3_low_dbm, im3_slope, swings at d1 and d2, vds_m1_min_v | 168 s |
| compression | one tone from -30 to -5 dBm in 2.5 dB levels, both modes | drop20_db, drop20_low_db, p1db_dbm, p1db_low_dbm, least VDS of M1, swings at d1 and rfout, peak of V(d2) and least VDS of the M2 units at each level, and the largest peak of V(d2) and least VDS of M2 up to -20 dBm and over all levels | 178 s |
| coils | .ac at 2.40, 2.44 and 2.48 GHz and .noise at 2.44 GHz for the nominal coils and the 16 combinations of Lg, Ls, Lm and Ld at 0.9 and 1.1 times, values read with `.csparam`, in both modes | s11_coils_db, s11_coils_low_db, worst NF and least gain with their combinations, tilt, centre reactance and Re(Zin) of both modes, coils.csv | 25 s |
| mode | two runs from the operating point, hg falling and rising at 50 ns, -40 dBm tone, 1.2 us each | settle_us, droop_vb2_pct, droop_s2_pct, idd_overshoot_pct | 227 s |
| interstage | .ac of the impedance at s2 from 1 to 20 GHz | fint_ghz | 2 s |
| model | command bench: the whole amplifier's .ac and .noise, then the input, cascode and tank blocks through .sp with noise, cascaded in scikit-rf, and a DC sweep of M1, in both modes | nf_db, gain_db, iip3_dbm, nf_error_db, the transistors' figures, band errors from 2.3 to 2.6 GHz, and the same in low gain | 6 s |
| views | .sp from 0.1 to 10 GHz and .sp with noise from 2.3 to 2.6 GHz of gazlna alone, port 2 at vdd/2, in both modes, run by `make views` | nf50_db, nfmin_db, gopt_mag, gopt_deg, rn_ohm and their low-gain twins, the Touchstone files | 4 s (in `make views` in the working tree after the run of section 3) |
| headroom | .op, schematic only, run by `make headroom` | VDS against VDsat of M1, its replica and vb2's source | not in that run |
| safe_input | command bench: one tone at 2.44 GHz, 14.75 ns a level, levels bisected from -40 to +6 dBm in each mode, run by `make safe-input` | safe_high_dbm, break_high_dbm, safe_low_dbm, break_low_dbm and the peak that broke, every level's peaks in safe_input_levels.csv | not in that run (22 to 42 s a level in the `make safe-input` of section 3) |
| en_cycle | en low from 50 to 250 ns with hg falling at 150 ns, -40 dBm tone, 1.2 us, run by `make en-cycle` | gain_before_db, gain_after_db, step_db, settle_us, idd_off_ua | not in that run |
| tradeoff | .op, .ac and .noise at 2.44 GHz for iref from 5 to 20 uA in nine steps, high gain, run by `make tradeoff` | power, gain, NF, S11, Re(Zin) and figure of merit of each point, tradeoff.csv | not in that run |
| esd | +5 and +10 dBm at 2.44 GHz, 100 ns each, schematic only, run by `make esd` | peak VGS, VGD and VDS of M1, the ESD diodes' currents | not in that run |

signoff/gazlna.toml simulates the core from build/extracted/lna_core_pcells.spice, which layout/merge_fingers.py --as-pcells writes from Magic's netlist with the fingers of each schematic MOS as one device with its ng and Magic's capacitance kept, the view the kit's RF model describes; it stops with an error when the finger sums differ from the schematic. The view with fingers merged by m (build/extracted/lna_core_merged.spice) is kept for comparison, and signoff/lna_core.toml simulates Magic's own finger-by-finger netlist, whose core_gain row is the printed finger-view check.

The model bench (gazlna/model_bench.py, equations in gazlna/model.py) cuts gazlna, coils included, into its input, cascode and tank blocks at d1 and d2 (gazlna/cut.py), runs each block's `.sp` with noise at the corner, cascades the noisy two-ports in scikit-rf and compares the noise figure and gain with the whole amplifier's on the same netlist. In the run of section 3 it agrees within 0.0037 dB of noise figure and 0.030 dB of gain from 2.3 to 2.6 GHz at every corner in high gain, and takes IIP3 from a DC sweep of M1 (-9.30 dBm at tt on the extraction, against -2.51 dBm from the iip3 bench, whose IM3 slope between -35 and -27 dBm is 2.22; the gap was not traced in this release). It runs the same cascade in low gain, where it agrees within 0.0080 dB of noise figure from 2.3 to 2.6 GHz at every corner (own row model_nf_low) and gives IIP3 -8.71 dBm at tt against -6.98 dBm from the iip3 bench. doc/design_notes.rst (section 7) gives its method, what each equation leaves out and its time against the transistor runs.

Three planted circuit faults in spice/gazlna.spice are [[fault]] entries of signoff/gazlna.toml. F4 (tests/faults/f4_hg_to_en.patch) ties the core's hg to en, so the block never leaves high gain, and the step row catches it on the ac bench. F1 (tests/faults/f1_ls_to_vdd.patch) returns Ls to vdd, so M1 carries no current, and the sp bench fails s11 at every corner (-3.49 to -2.58 dB). F2 (tests/faults/f2_lg_decimal.patch) writes Lg as 110 nH in place of 11.0 nH, and the ac bench fails nf at every corner (21.2 to 23.9 dB). A slip inside lna_core's schematic does not reach the benches, because the drawn wiring does not follow the netlist. signoff then refuses the extraction as not of that cell, and LVS in signoff/lna_core.toml judges the slip.

The pytest cases in tests/ check the measurement code against known answers: the noise figure of a matched 3.01 dB pad at 16.85 C and at 85 C from ngspice, Rollett K and delta of hand-built S-matrices, the sp post step's refusal of a pad run whose S21 is not nearer the high-gain run's than the low-gain run's, IIP3 of a synthetic cubic, DFT gain on an uneven time grid, the peak of V(d2) and the least VDS of the M2 units of the compression bench, the tran and iip3 windows, the rule script on GDS files written by the tests (a tie at 19 and 21 um, wide lines at the limit and 10 nm inside it in both orders), the rule table of section 4 against the rule script's output (one figure off, garbled tables and output), the pass or fail of the interstage sweep (an unmatched point elsewhere, an unmatched chosen point, a missing file), the finger merge against ngspice, the naming of extracted capacitors and resistors after their schematic instances with unmatched and ambiguous ones refused, the noise groups on schematic and flat instance names, the coupling script at its 2 fF limit, just over it and on missing nets and garbled lines, the trade-off bench's figure of merit on a resistive pad, the block cut of a small gazlna in both views, the model's noise figure of a pad at two temperatures from ngspice's `.sp` noise, Friis in both orders, the gate drive against a nodal solution, gm3 and IIP3 of a synthetic cubic, the datasheet tables, noise shares, gain definitions, trade-off plot and figure-of-merit table, the Touchstone writer on the same pad read back at two temperatures, the LEF generator on GDS files written by the tests (a port with no label or no metal under it refused), the xschem symbols against the `.subckt` ports with a swapped-pin copy that must fail, every pick of a worst value in both orders, and missing or garbled raw, GDS, netlist and values files.

The whole of `.ci/run` on a clean clone took 12.4 minutes (742 s) on 8 cores, with an empty HOME and ../shared beside it (commit 0a06612: the xschem netlists, 475 pytest cases, both configurations SIGNOFF PASS with the lef check passed, F1 to F4 caught, then the eight Touchstone files and their 8 read-back cases). Each of the 97 figures of the table of section 3 equals its row in that run's values.csv at the precision printed, and its sign-off run gives the bond-pad figures of section 3. In that run the wall time of the compression bench at ss_cold was 351 s, with other benches running beside it; its CPU time was not measured. Earlier runs took 9.96 minutes (commit 96fd27b), 7.9 minutes (commit 311e6d6), 6.5 minutes (commit e6974ee) and 9.0 minutes (commit 3c961cf).

doc/design_review.rst lists the findings of the design reviews with the test or run that covers each. doc/design_notes.rst keeps the design failures met so far, the extracted view and the crossings. signoff/pending lists what is not met: two tool items (the kit's DRC deck on the wide-line spaces, and signoff's 3sigma statistic on the minimum row gain_lv, which printed the wrong side in the third release's run and the right one in this run, with gain_lv_lower standing in) and six budget misses (the noise figure at tt, 3.09 dB against 3.0 dB, S11 over the coil combinations against -9 dB, the spread of the input loop's centre reactance, the gain's tilt at tt and ff_cold, abs(delta) from 1 to 10 GHz, and the gap of Re(Zin) between the modes). doc/datasheet.rst is the datasheet, with every row at every corner for the extracted, schematic and model views, and its plots in doc/plots/.
