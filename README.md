# gazlna

gazlna is a 2.44 GHz low-noise amplifier hard block on IHP SG13G2 for the receiver of an IEEE 802.15.4 sensor node. It is an inductively degenerated cascode of thin-oxide NMOS (sg13_lv_nmos, rfmode = 1) that runs from 1.2 V (1.08 to 1.32 V) over -20 to 85 C and drives the sources of a passive mixer through a coupling capacitor. A series inductor Lm between the drain of the input device and the source of the cascode forms a pi with two cap_cmim capacitors and resonates just above the band, so that the cascode adds little noise. The four coils are lumped models with Q = 10 at 2.44 GHz and lie outside the drawn core. The core (lna_core) is drawn from the kit's PCells by a script, is clean in the kit's DRC and LVS decks, and every row of the specification is judged on its extraction.

## 1 Block diagram

The signal path and the bias are shown below.

```
                lna_input                     lna_cascode            lna_tank
         Lg      Cin                 Lm                        vdd --+-------+------+
rfin --(coil)-lg--||--g1--+   d1---(coil)---s2--+                 Ld      Rdeq     Ct
                          |    |             |   |                 |       |       |
                   M1 gate|   Cd1           Cs2  M2 sources  d2 ---+-------+-------+--||-- rfout
          vb1 --Rb--------+    |             |   main unit, gate vb2    |          Cc   (mixer)
                   M1 source = ls            |   high-gain units, gate vbh, drains on d2
                   ls --(coil Ls)-- vss     vss  steering units, gate vbl, drains on vdd
iref, en --> lna_bias (replica of M1 and M2, enable) --> vb1, vb2 (Cbyp to vss)
hg, en --> lna_step (NAND, transmission gates) --> vb2 to vbh (hg high) or to vbl (hg low)
```

The blocks are listed in the next table. Every MOS of M1, M2 and their replicas is made of 4 um fingers at L = 0.13 um.

| block | file | contents | ports |
|---|---|---|---|
| coil | spice/coil.spice | L with series R = 2 pi 2.44 GHz L / 10 | a b (l) |
| lna_input | spice/lna_input.spice | M1 (8 x 8 fingers), Cin, Cex, Rb, Cd1 (0.44 pF) | lg ls d1 vb1 vss |
| lna_cascode | spice/lna_cascode.spice | M2 as eleven units of 16 fingers (one main, five high-gain, five steering), Cs2 (0.87 pF), Cbyp (6.5 pF) | s2 d2 vb2 vbh vbl vdd vss |
| lna_tank | spice/lna_tank.spice | Rdeq (540 ohm), Ct, Cc | d2 rfout vdd vss |
| lna_bias | spice/lna_bias.spice | reference mirror (10 uA times 10.5), replica of M1 and the six conducting units of M2 at 1/16 (4 and 6 fingers), 40 uA vb2 source and diode, start-up clamp, enable gates | iref en vb1 vb2 vdd vss |
| lna_step | spice/lna_step.spice | NAND of hg and en, inverter, transmission gates from vb2 to vbh and vbl (300 um PMOS halves), pull-downs of the idle group | hg en vb2 vbh vbl vdd vss |
| lna_core | spice/lna_core.spice | the five blocks; the drawn core | lg ls d1 s2 d2 rfout iref en hg vdd vss |
| gazlna | spice/gazlna.spice | lna_core and the coils Lg = 4.96 nH, Ls = 1.75 nH, Lm = 7 nH, Ld = 4 nH | rfin rfout iref en hg vdd vss |

The pins of gazlna are listed below.

| pin | direction | function |
|---|---|---|
| rfin | in | RF input from a 50 ohm source, AC coupled inside the block |
| rfout | out | mixer node, through Cc; its DC level is set by the mixer |
| iref | in | 10 uA reference current sunk by the block; it rises to the reference's supply when en is low |
| en | in | enable, active high, CMOS levels from vdd |
| hg | in | gain select, CMOS levels from vdd: high for high gain, low for low gain (about 15 dB less); it must be driven while en is high |
| vdd, vss | supply | 1.08 to 1.32 V, and ground |

spice/lna_wires.spice holds the wire loads estimated before the core was drawn. Only scripts/lm_sweep.py includes it now, because the signed-off runs take the extracted capacitance.

## 2 Set-up

Two commands do all the set-up on a fresh machine. Both install the Python packages into build/venv.

| command | what it does |
|---|---|
| `make run` | draws and extracts the core, simulates every bench of the whole amplifier at tt and prints the results table |
| `make test` | runs pytest, draws the core, runs the rule script, extracts, then `signoff run` on every configuration in signoff/, then prints signoff/pending |

The project needs these tools on the machine: ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command of this workplace. `signoff` judges every row of the specification at every corner, and DRC, LVS and extraction of the drawn core; only its verdict SIGNOFF PASS is a sign-off. SIGNOFF OPEN means that all that failed is listed in signoff/pending. CI runs `.ci/run`, which calls `make test`. The Python packages are scikit-rf, spicelib, numpy, scipy, matplotlib, pillow, pytest, gdstk and klayout, pinned in requirements.txt, all served as named.

The other targets are listed below.

| target | what it does |
|---|---|
| `make layout` | layout/lna_core.py writes build/gds/lna_core.gds and layout/lna_core.png |
| `make extract` | Magic's extraction (`signoff extract`) and the merged netlist of section 4 |
| `make rules` | layout/rules.py measures LU.b and the wide-line spaces on the core |
| `make crossings` | ac and sp in both modes on the extracted core at the corner crossings (doc/design_notes.rst, section 5) |
| `make en-cycle` | en_cycle bench on the extracted core at tt and ss_hot: en falls in high gain, hg falls while en is low, en rises again |
| `make headroom` | saturation margins of M1, its replica and vb2's source over 30 samples at ss_cold, on the schematic |
| `make sizing` | gm/ID tables and first-cut sizes |
| `make lm-sweep` | the interstage sweep of section 5 |
| `make datasheet` | simulates every bench on the schematic, then scripts/datasheet.py writes the plots in doc/plots/ and the results tables of doc/datasheet.rst from that run and the last sign-off run (about 5 minutes) |
| `make clean` | removes build/ |

## 3 Results

The table below gives every row at the four locked corners in both gain modes. The figures come from `signoff run signoff/gazlna.toml` in the clean-clone run of `.ci/run` on commit 20fe3a5 (SIGNOFF PASS), with lna_core simulated from its extraction written back as one device a PCell (build/extracted/lna_core_pcells.spice, section 4) and the coils from their SPICE model. signoff's own table calls these rows "met on the schematic", because the coils have no layout. doc/datasheet.rst gives the same rows on the schematic and the model from `make datasheet`, run in the same clone after it. The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C), ss_hot (1.08 V, 85 C) and ff_cold (1.32 V, -20 C).

| row | limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| gain (dB), high gain | at least 10 | 22.01 | 21.78 | 21.21 | 22.59 |
| nf (dB), high gain | at most 4.5 | 2.73 | 2.41 | 3.33 | 2.25 |
| s11, 2.40 to 2.48 GHz (dB) | at most -8 | -18.4 | -21.3 | -16.8 | -19.7 |
| k, least from 0.1 to 10 GHz | above 1 | 7.29 | 8.26 | 8.45 | 6.36 |
| delta, largest from 0.1 to 10 GHz | below 1 | 0.985 | 0.984 | 0.983 | 0.987 |
| power (mW) | at most 3.2 | 2.38 | | | |
| iip3 (dBm) | at least -15 | 0.54 | | | |
| gain_lv, mean less 3 sigma of 30 samples (dB) | at least 9 | | 21.38 | 20.82 | |
| function_tt and function, tran gain (dB) | at least 10 | 21.63 | 21.29 | 20.43 | 22.51 |
| nf_stretch (dB) | at most 3.5 | 2.73 | | | |
| model_nf (dB) | at most 0.5 | 0.003 | 0.002 | 0.003 | 0.003 |
| interstage resonance (GHz), own row | 2.45 to 2.8 | 2.62 | 2.55 | 2.53 | 2.73 |
| re_zin at 2.44 GHz (ohm), own row | at least 40 | 45.3 | 45.5 | 42.0 | 46.1 |
| idd_spread, sigma/mean of 30 samples, own row | at most 0.05 | 0.045 | | | |
| nf_mismatch, mean plus 3 sigma of 30 samples (dB), own row | at most 4.5 | | | 3.50 | |
| step, high less low gain (dB), own row | 12 to 18 | 13.10 | 13.91 | 13.61 | 12.97 |
| s11_low (dB), own row | at most -8 | -15.1 | -18.6 | -16.3 | -13.7 |
| k_low, own row | above 1 | 53.2 | 60.7 | 62.0 | 46.0 |
| delta_low, own row | below 1 | 0.985 | 0.984 | 0.983 | 0.987 |
| nf_low (dB), own row | at most 12 | 9.43 | 9.19 | 10.74 | 8.28 |
| drop20, gain drop at -20 dBm, high gain (dB), own row | at most 1 | 0.125 | 0.190 | 0.170 | 0.118 |
| drop20_low, the same in low gain (dB), own row | at most 1 | 0.123 | 0.168 | 0.146 | 0.133 |
| iip3_low (dBm), own row | at least -15 | -4.47 | | | |
| power_low (mW), own row | at most 3.2 | 2.38 | | | |
| mode_settle, after an hg edge (us), own row | at most 1 | 0.015 | 0.017 | 0.024 | 0.010 |
| off_hg_mid, en low, hg at vdd/2 through 1 Gohm (uA), own row | at most 1 | 0.006 | 0.000 | 0.015 | 0.014 |

The model_nf row compares the noise figure of the block-cascade model (section 6) with the whole amplifier's at each corner on the same view. The tran gain reads 0.4 dB below the ac gain in high gain at tt, because the tran deck runs with chgtol = 1e-12 C (doc/design_notes.rst, section 1.25).

Further figures of the same run follow. At tt the block draws 1.98 mA, of which 173 uA is bias. The wake-up after en rises is 0.42 us at tt in both modes and 0.41 to 0.49 us at the other corners. The input 1 dB compression point is -14.9 dBm at tt in high gain and -13.7 dBm in low gain (-16.0 and -15.5 dBm at ss_cold), and the peak swing at rfout at -20 dBm in low gain is 0.065 to 0.080 V. At an hg edge vb2 moves by 7.6 % at tt and 8.2 % at most over the corners (mode bench, droop_vb2_pct). The noise groups of the ac bench take both the schematic's instance paths and the flat names of the extraction, on which `layout/merge_fingers.py --as-pcells` names every capacitor and resistor after its schematic instance, so on the extraction "other" holds only the 1e15 ohm ties of floating nets. The shares on the schematic are printed by the ac bench in the schematic run of `make datasheet` in the same clone (doc/datasheet.rst, section 6). At tt in low gain the cascode group (main unit of M2, Lm, Cd1 and Cs2) gives 4.5 of F - 1 on the schematic and 3.7 on the extraction, the high-gain units 0.11 and 0.08, the steering units 0.30 and 0.28, and the load 3.7 and 3.0. `make en-cycle`, run in the working tree on the extraction of the same circuit, takes hg low while en is low, and the block wakes in low gain with a step of 13.8 dB at tt and 14.5 dB at ss_hot.

## 4 Layout

The core is 418.0 um by 134.9 um (56385 um2), without the coils, against 40367 um2 before the gain step; the 6.5 pF Cbyp sets its height. M2's row holds the eleven units in the order H S H S S M H H S S H (H high-gain, S steering, M main), with the six replica fingers spread among them, so that the centroid of every group lies on the main unit. layout/lna_core.py reads every size from the netlist, makes each distinct kit PCell once (rfnmos and rfpmos for every MOS, cmim, rppd), places M1 and M2 in two rows with their replica fingers spread among the units and two-finger dummies at the ends, and wires and labels the core with gdstk. lg, ls, d1, s2, d2 and rfout are TopMetal1 pins on the lower and right edges, and iref, en, hg, vdd and vss are Metal4 pins on the left edge.

![lna_core layout](layout/lna_core.png)

`signoff run signoff/lna_core.toml` gives SIGNOFF PASS: no violation in the kit's DRC deck, LVS matching 71 devices and 11 ports, 2498 fF of wiring capacitance, and the row core_gain met on Magic's finger-by-finger extraction (22.16 dB at ss_hot, the least of tt, ss_hot and ff_cold), in the run of section 3. The planted layout fault F3 (tests/faults/f3_track_space.patch) draws the Metal4 tracks of the bias channel 0.2 um apart, and both the kit's deck (M4.b) and `make rules` (M4.e) catch it.

`make rules` printed the figures below on the core. The kit's deck does not flag the wide-line space rules (doc/design_notes.rst, section 1.15), so this script is the only check of them.

| rule | figure | limit |
|---|---|---|
| LU.b, farthest N+ point from a substrate tie | 2.79 um | at most 20 um |
| M1.e, space beside Metal1 wider than 0.3 um | 0.36 um | at least 0.22 um |
| M2.e, M3.e, M4.e, M5.e | 0.29, 0.30, 0.40, 0.80 um | at least 0.24 um |
| M5.f, lines wider than 10 um over 10 um | 0.80 um | at least 0.6 um |
| M1.f to M4.f, TM2.bR | no line wide enough | |

## 5 Interstage inductor

`make lm-sweep` (scripts/lm_sweep.py) sweeps Lm from 0 to 30 nH at tt on the schematic with estimated wire loads, matches Lg and Ls again for Zin = 50 ohm at each value, and prints Re(Zin), the gain from rfin to d1, the gain and the noise shares. Lm = 0 is the ablation, with d1 and s2 joined and the pi capacitors in place. `--without-pi` drops Cd1 and Cs2 as well, which gives a plain cascode. The table below was printed by `make lm-sweep` at tt and by the same script with `--corner ss_hot` (Lg and Ls matched at tt), on the cascode of eleven units with Cs2 = 0.87 pF, in high gain.

| circuit | NF at tt (dB) | gain at tt (dB) | NF at ss_hot (dB) | gain at ss_hot (dB) |
|---|---|---|---|---|
| chosen pi, Lm = 7 nH | 2.779 | 20.08 | 3.386 | 19.43 |
| ablation, Lm shorted, Lg and Ls matched again | 4.213 | 18.60 | 5.473 | 17.16 |
| plain cascode, no Lm, Cd1 or Cs2 | 2.689 | 20.10 | 3.310 | 19.46 |

Against the ablation, the resonant Lm gains 1.43 dB of noise figure and 1.5 dB of gain at tt (2.09 dB and 2.3 dB at ss_hot). Against the plain cascode it loses 0.09 dB of noise figure at tt and 0.08 dB at ss_hot, because the loss of a Q = 10 coil in the signal path nearly cancels the cascode noise that the resonance removes, and the pi with Cs2 also sets the step. doc/design_notes.rst (section 3) gives the reasons for the choice.

## 6 Verification

The benches are plain ngspice decks in benches/, and the figures that need spectra or matrices are measured by the package gazlna/ from the raw files that the decks write. The table below lists them with the wall time of one run at tt on the extracted core in the run of section 3, taken from the times of its files. Each run has one ngspice thread, and the other benches ran beside it on the 8 cores.

| bench | analysis | figures | time |
|---|---|---|---|
| ac | .op, .ac and .noise at 2.44 GHz | gain_db, nf_db, NF shares, VDS of M1, bias current, d(vb2)/d(vdd), Re(Zin) | 1 s |
| sp | .sp from 0.1 to 10 GHz, port 2 at vdd/2 | s11_db (Gamma_in with port 2 open), k_min, delta_max, delta_low | 1 s |
| tran | en at 50 ns, -40 dBm tone at 2.44 GHz, 0.75 us, DFT over 0.6 to 0.75 us, in both modes, then the operating point with en low and hg at vdd/2 through 1 Gohm | gain_db, power_mw, wake_us and their low-gain twins, idd_off_ua, idd_off_hgmid_ua | 42 s |
| iip3 | two tones at -35 and -27 dBm in high gain and at -35 dBm in low gain, 0.2 us each, DFT over 0.1 to 0.2 us | iip3_dbm, iip3_low_dbm, im3_slope, swings at d1 and d2, vds_m1_min_v | 104 s |
| compression | one tone from -30 to -5 dBm in 2.5 dB levels, both modes | drop20_db, drop20_low_db, p1db_dbm, p1db_low_dbm, least VDS of M1 and swings at d1 and rfout at each level | 104 s |
| mode | two runs from the operating point, hg falling and rising at 50 ns, -40 dBm tone, 1.2 us each | settle_us, droop_vb2_pct, droop_s2_pct, idd_overshoot_pct | 130 s |
| interstage | .ac of the impedance at s2 from 1 to 20 GHz | fint_ghz | 1 s |
| model | command bench: the whole amplifier's .ac and .noise, then the input, cascode and tank blocks through .sp with noise, cascaded in scikit-rf, and a DC sweep of M1 | nf_db, gain_db, iip3_dbm, nf_error_db, the transistors' figures, band errors from 2.3 to 2.6 GHz | 2 s |
| headroom | .op, schematic only, run by `make headroom` | VDS against VDsat of M1, its replica and vb2's source | not in that run |
| en_cycle | en low from 50 to 250 ns with hg falling at 150 ns, -40 dBm tone, 1.2 us, run by `make en-cycle` | gain_before_db, gain_after_db, step_db, settle_us, idd_off_ua | not in that run |

signoff/gazlna.toml simulates the core from build/extracted/lna_core_pcells.spice, which layout/merge_fingers.py --as-pcells writes from Magic's netlist with the fingers of each schematic MOS as one device with its ng and Magic's capacitance kept, the view the kit's RF model describes; it stops with an error when the finger sums differ from the schematic. The view with fingers merged by m (build/extracted/lna_core_merged.spice) is kept for comparison, and signoff/lna_core.toml simulates Magic's own finger-by-finger netlist, whose core_gain row is the printed finger-view check.

The model bench (gazlna/model_bench.py, equations in gazlna/model.py) cuts gazlna, coils included, into its input, cascode and tank blocks at d1 and d2 (gazlna/cut.py), runs each block's `.sp` with noise at the corner, cascades the noisy two-ports in scikit-rf and compares the noise figure and gain with the whole amplifier's on the same netlist. In the run of section 3 it agrees within 0.005 dB of noise figure and 0.05 dB of gain from 2.3 to 2.6 GHz at every corner in high gain, and takes IIP3 from a DC sweep of M1 (-1.52 dBm at tt on the extraction, against +0.54 dBm from the iip3 bench). The model does not cascade the low-gain mode yet. doc/design_notes.rst (section 7) gives its method, what each equation leaves out and its time against the transistor runs.

Three planted circuit faults in spice/gazlna.spice are [[fault]] entries of signoff/gazlna.toml. F4 (tests/faults/f4_hg_to_en.patch) ties the core's hg to en, so the block never leaves high gain, and the step row catches it on the ac bench. F1 (tests/faults/f1_ls_to_vdd.patch) returns Ls to vdd, so M1 carries no current, and the sp bench fails s11 at every corner (-2.6 to -2.0 dB). F2 (tests/faults/f2_lg_decimal.patch) writes Lg as 49.6 nH, and the ac bench fails nf at every corner (15.0 to 17.7 dB), while the model's noise figure rises with the transistors' and nf_error_db stays below 0.001 dB. A slip inside lna_core's schematic does not reach the benches, because the drawn wiring does not follow the netlist. signoff then refuses the extraction as not of that cell, and LVS in signoff/lna_core.toml judges the slip.

The pytest cases in tests/ check the measurement code against known answers: the noise figure of a matched 3.01 dB pad at 16.85 C and at 85 C from ngspice, Rollett K and delta of hand-built S-matrices, IIP3 of a synthetic cubic, DFT gain on an uneven time grid, the tran and iip3 windows, the rule script on GDS files written by the tests (a tie at 19 and 21 um, wide lines at the limit and 10 nm inside it in both orders), the finger merge against ngspice, the naming of extracted capacitors and resistors after their schematic instances with unmatched and ambiguous ones refused, the noise groups on schematic and flat instance names, the block cut of a small gazlna in both views, the model's noise figure of a pad at two temperatures from ngspice's `.sp` noise, Friis in both orders, the gate drive against a nodal solution, gm3 and IIP3 of a synthetic cubic, the datasheet tables and noise shares, every pick of a worst value in both orders, and missing or garbled raw, GDS, netlist and values files.

The whole of `.ci/run` on a clean clone took 7.4 minutes on 8 cores, with an empty HOME (commit 20fe3a5, 279 pytest cases passed, both configurations SIGNOFF PASS, F1 to F4 caught). In that run the wall time of the compression bench at ss_cold was 282 s, with other benches running beside it, within its CPU budget of 300 s a corner.

doc/design_review.rst lists the findings of the design reviews with the test or run that covers each. doc/design_notes.rst keeps the design failures met so far, the extracted view and the crossings. signoff/pending lists what is not met: a tool gap in the kit's DRC deck and four budget misses (abs(delta) from 1 to 10 GHz, vb2's source margin over mismatch, the step and the low-gain noise figure). doc/datasheet.rst is the datasheet, with every row at every corner for the extracted, schematic and model views, and its plots in doc/plots/.
