# gazlna

gazlna is a 2.44 GHz low-noise amplifier hard block on IHP SG13G2 for the receiver of an IEEE 802.15.4 sensor node. It is an inductively degenerated cascode of thin-oxide NMOS (sg13_lv_nmos, rfmode = 1) that runs from 1.2 V (1.08 to 1.32 V) over -20 to 85 C and drives the sources of a passive mixer through a coupling capacitor. A series inductor Lm between the drain of the input device and the source of the cascode forms a pi with two cap_cmim capacitors and resonates near 2.44 GHz, so that the cascode adds little noise. The four coils are lumped models with Q = 10 at 2.44 GHz and lie outside the core. Every figure below is from the schematic with estimated wire loads; the core is not drawn yet, so no figure is from an extracted layout.

## 1 Block diagram

The signal path and the bias are shown below.

```
                lna_input                     lna_cascode            lna_tank
         Lg      Cin                 Lm                        vdd --+-------+------+
rfin --(coil)-lg--||--g1--+   d1---(coil)---s2--+                 Ld      Rdeq     Ct
                          |    |             |   |                 |       |       |
                   M1 gate|   Cd1           Cs2  M2 source   d2 ---+-------+-------+--||-- rfout
          vb1 --Rb--------+    |             |   M2 gate = vb2 --||-- vss          Cc   (mixer)
                   M1 source = ls            |                    Cbyp
                   ls --(coil Ls)-- vss     vss
iref, en --> lna_bias (replica of M1 and M2, enable) --> vb1, vb2
```

| block | file | contents | ports |
|---|---|---|---|
| coil | spice/coil.spice | L with series R = 2 pi 2.44 GHz L / 10 | a b (l) |
| lna_input | spice/lna_input.spice | M1 (8 x 22 fingers of 1 um), Cin, Cex, Rb, Cd1 | lg ls d1 vb1 vss |
| lna_cascode | spice/lna_cascode.spice | M2 (as M1), Cs2, Cbyp | s2 d2 vb2 vss |
| lna_tank | spice/lna_tank.spice | Rdeq, Ct, Cc | d2 rfout vdd vss |
| lna_bias | spice/lna_bias.spice | replica of M1 and M2 at 1/176, vb2 diode, enable gates | iref en vb1 vb2 vdd vss |
| lna_core | spice/lna_core.spice | the four blocks and the wire loads (spice/lna_wires.spice) | lg ls d1 s2 d2 rfout iref en vdd vss |
| gazlna | spice/gazlna.spice | lna_core and the coils Lg, Ls, Lm, Ld | rfin rfout iref en vdd vss |

## 2 Set-up

Two commands do all the set-up on a fresh machine. Both install the Python packages into build/venv.

| command | what it does |
|---|---|
| `make run` | simulates every bench of the whole amplifier at tt and prints the results table |
| `make test` | runs pytest, then `signoff run` on every configuration in signoff/, then prints signoff/pending |

The project needs these tools on the machine: ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command of this workplace. `signoff` judges every row of the specification at every corner; only its verdict SIGNOFF PASS is a sign-off. SIGNOFF OPEN means that all that failed is listed in signoff/pending. CI runs `.ci/run`, which calls `make test`. The Python packages are scikit-rf, spicelib, numpy, scipy, matplotlib and pytest, pinned in requirements.txt, all served as named.

Other targets are `make sizing` (gm/ID tables and first-cut sizes), `make lm-sweep` (section 4) and `make clean`.

## 3 Results

The results below come from `signoff run signoff/gazlna.toml` (the run that `make test` makes), on the schematic with estimated wire loads, at the four locked corners. The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C), ss_hot (1.08 V, 85 C) and ff_cold (1.32 V, -20 C).

| row | limit | tt | ss_cold | ss_hot | ff_cold | source |
|---|---|---|---|---|---|---|
| gain (dB) | at least 10 | 19.30 | 17.90 | 17.61 | 19.35 | schematic |
| nf (dB) | at most 4.5 | 3.17 | 3.00 | 4.05 | 2.51 | schematic |
| s11, 2.40 to 2.48 GHz (dB) | at most -8 | -28.9 | -22.7 | -28.2 | -26.3 | schematic |
| k, least from 0.1 to 10 GHz | above 1 | 8.67 | 10.98 | 11.19 | 6.57 | schematic |
| delta, largest from 0.1 to 10 GHz | below 1 | 0.986 | 0.984 | 0.985 | 0.988 | schematic |
| power (mW) | at most 3.2 | 2.19 | | | | schematic |
| iip3 (dBm) | at least -15 | 1.73 | | | | schematic |
| gain_lv, mean less 3 sigma of 30 samples (dB) | at least 9 | | 18.67 | 16.83 | | schematic |
| function, tran gain (dB) | at least 10 | 19.09 | 17.37 | 17.09 | 19.41 | schematic |
| nf_stretch (dB) | at most 3.5 | 3.17 | | | | schematic |
| model_nf (dB) | at most 0.5 | not built | | | | model |
| interstage resonance (GHz), own row | 2.2 to 2.7 | 2.42 | 2.32 | 2.32 | 2.53 | schematic |
| Re(Zin) at 2.44 GHz (ohm), own row | at least 40 | 49.9 | 51.2 | 47.9 | 54.1 | schematic |

The binding rows of the specification hold on transistors after extraction, which is not done yet, so none of them is signed off. The last verdict is SIGNOFF OPEN, with model_nf open.

The noise factor (F - 1) splits as follows at tt and ss_hot, from the same run (ac bench, nf_share figures).

| contributor | tt | ss_hot | budget at tt |
|---|---|---|---|
| match (Lg, Ls, Cin, Cex) | 0.212 | 0.252 | 0.27 |
| gate resistance of M1 | 0.050 | 0.055 | 0.05 |
| input device M1 | 0.327 | 0.413 | 0.40 |
| cascode (M2, Lm, Cd1, Cs2) | 0.222 | 0.390 | 0.12 |
| load (Ld, tank, mixer, wires) | 0.254 | 0.421 | 0.15 |
| bias (Rb, lna_bias, reference) | 0.009 | 0.012 | 0.03 |
| total | 1.075 (3.17 dB) | 1.543 (4.05 dB) | 1.02 (3.05 dB) |

Further figures of the same run at tt: supply current 1.82 mA, wake-up 0.46 us after en rises, current with en low 1.2 nA and iref then at 1.2 V, VDS of M1 0.45 V (0.30 V at ss_cold, 0.28 V least over the 30 samples), IM3 slope 2.97, and peak swings of 0.056 V at d1 and 0.130 V at d2 at -27 dBm per tone.

## 4 Interstage inductor

`make lm-sweep` (scripts/lm_sweep.py) sweeps Lm from 0 to 30 nH at tt on the schematic, matches Lg and Ls again for Zin = 50 ohm at each value, and prints Re(Zin), the gain from rfin to d1, the gain and the noise shares. Lm = 0 is the ablation, with d1 and s2 joined and the pi capacitors in place. The same script with `--without-pi` drops Cd1 and Cs2 as well, which gives a plain cascode. The table below was printed by those two runs.

| circuit | Lm (nH) | Lg (nH) | Ls (nH) | gain rfin to d1 | gain (dB) | NF (dB) | cascode share |
|---|---|---|---|---|---|---|---|
| chosen, pi resonant at 2.42 GHz | 8.05 | 6.01 | 0.81 | 3.95 | 19.30 | 3.17 | 0.22 |
| least NF of the sweep | 6 | 6.13 | 1.22 | 3.30 | 20.52 | 2.99 | 0.26 |
| least cascode share of the sweep | 7 | 5.96 | 1.03 | 3.71 | 20.11 | 2.99 | 0.21 |
| ablation, Lm shorted | 0 | 7.55 | 0.92 | 1.43 | 16.52 | 5.26 | 1.46 |
| plain cascode, no Lm, Cd1 or Cs2 | 0 | 6.65 | 1.44 | 2.49 | 21.23 | 2.71 | 0.13 |

Against the ablation, the resonant Lm gains 2.1 dB of noise figure and 2.8 dB of gain. Against the plain cascode it loses 0.46 dB of noise figure and 1.9 dB of gain, because the loss of a Q = 10 coil in the signal path costs more than the cascode noise that the resonance removes. doc/design_notes.rst (section 3) gives the reasons for the choice.

## 5 Verification

The benches are plain ngspice decks in benches/, and the figures that need spectra or matrices are measured by the package gazlna/ from the raw files that the decks write. The table below lists them with the wall time of one run at tt in the run of section 3 (one ngspice thread each).

| bench | analysis | figures | time |
|---|---|---|---|
| ac | .op, .ac and .noise at 2.44 GHz | gain_db, nf_db, NF shares, VDS of M1 and its replica, Re(Zin) | 1 s |
| sp | .sp from 0.1 to 10 GHz, port 2 at vdd/2 | s11_db (Gamma_in with port 2 open), k_min, delta_max, delta_low | 1 s |
| tran | en at 50 ns, -40 dBm tone, 1.2 us | gain_db, power_mw, wake_us, idd_off_ua | 180 s |
| iip3 | two tones at -35 and -27 dBm, 0.4 us each | iip3_dbm, im3_slope, swing at d1 and d2 | 145 s |
| interstage | .ac of the impedance at s2 | fint_ghz | 1 s |

The tran bench takes 180 s against a budget of 120 s. The whole `signoff run` took 3.3 minutes on 8 cores, and the whole of `.ci/run` on a clean clone took 5.7 minutes.

The pytest cases in tests/ check the measurement code against known answers: the noise figure of a matched 3.01 dB pad at 16.85 C and at 85 C from ngspice, Rollett K and delta of hand-built S-matrices, IIP3 of a synthetic cubic, DFT gain on an uneven time grid, every pick of a worst value in both orders, and missing or garbled raw files.

doc/design_review.rst lists the findings of the design review with the test or run that covers each. doc/design_notes.rst keeps the design failures met so far. signoff/pending lists what is not met or not built: the model, the layout and its checks, the datasheet, the planted faults, the crossings target and six budget misses.
