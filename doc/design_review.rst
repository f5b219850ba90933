=============================
gazlna design review findings
=============================

1 Findings
==========

The plan was broken by working concrete cases through it. Each finding
below names its failing case, its severity, the fix taken in the design and
the test or run that covers it. Figures are from the schematic, in the runs
named in the README, unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - A 50 ohm source held at 16.85 C by ``temp=`` makes noise at 317 K
       in ngspice-45 when the circuit is at 85 C, so a true 4.8 dB reads
       about 4.2 dB.
     - blocks nf, model_nf
     - The source resistor is noiseless (``noisy=0``) and ``gazlna.noise``
       adds 4 k 290 K 50 ohm, so F = 1 + S_in / (4 k T0 Rs).
     - ``tests/test_noise.py``: a 3.01 dB pad reads 3.01 dB at 16.85 C and
       3.49 dB at 85 C, within 0.02 dB, from ngspice. ``tests/test_model.py``:
       the model reads the same pad's ``.sp`` noise correlation as 3.01 and
       3.49 dB within 0.002 dB. Row model_nf on the extraction (model bench,
       0.0008 dB at most over the corners).
   * - R2
     - sg13_lv_nmos defaults to rfmode = 0, which leaves out about 40 ohm
       of gate resistance per instance and its noise.
     - blocks nf
     - M1 and M2 use rfmode = 1, and M1 is eight instances (5 ohm).
     - ac bench prints nf_share_gate on the schematic (0.051 at tt). The
       extracted netlist was read: all 64 fingers of M1 and all 128 of M2
       carry rfmode = 1 (build/extracted/lna_core.spice).
   * - R3
     - The load's noise share is 1 / (Rs Gm Av), 0.16 to 0.24 at 16 dB.
     - costs margin on nf
     - Gain of 19 dB or more at tt, core current near 1.9 mA, NF split
       restated.
     - ac bench shares at tt and ss_hot on the schematic (README,
       section 3).
   * - R4
     - With Lm resonating the interstage, d1 sees a large inductive
       impedance and Cgd1 drives Re(Zin) below zero, so S11 and K fail.
     - blocks s11, k
     - Lm is chosen from ``make lm-sweep`` with Lg and Ls matched again.
       The project rows re_zin (at least 40 ohm) and interstage hold the
       match and the resonance at every corner. The gain from rfin to d1
       is 4.5 at tt and is reported only.
     - ``make lm-sweep`` and the ablation; sp bench at ff_cold with Lm at
       0.8 and 1.2 times 7 nH on the schematic: K 4.59 and 4.19, S11
       -21.8 and -16.9 dB (before Rdeq was cut); rows re_zin and k on the
       extraction.
   * - R5
     - A replica at M1's density sets no VDS, so VDS1 follows mismatch and
       M1 can leave saturation at ss_cold.
     - blocks gain_lv, gain
     - Wide-swing cascode replica, vb2 from its own diode on an rppd level
       shift.
     - ac bench prints vds_m1 over the 30-sample runs at ss_cold and
       ss_hot (row gain_lv). The replica's VDS needs the bias block's inner
       nets, so ``make headroom`` prints it with VDS of M1 over 30 samples
       at ss_cold on the schematic (0.278 V and 0.311 V least).
   * - R6
     - The DC drop of Lm is not seen by the replica.
     - costs margin
     - An rppd of 176 times the DC resistance of Lm sits in the replica.
     - ``make headroom`` at ss_cold: VDS of M1 0.323 V nominal, 0.311 V
       least over 30 samples (schematic).
   * - R7
     - The kindest pairing of passive and transistor corners hides up to
       1.7 dB of gain.
     - costs margin, can block gain_lv
     - The locked corners pair ss with low rppd and ff_cold with high rppd.
     - ``make crossings`` (ac and sp on the extracted core at six
       crossings, Lm 10 % off and 30 samples at ss_hot), results in
       doc/design_notes.rst section 5.
   * - R8
     - An ideal source on iref has no DC path when the block opens its
       reference, so the operating point fails.
     - blocks function, power
     - iref is fed from a bench PMOS mirror with its own supply. The
       replica is opened at its foot and vb1 is passed through a
       transmission gate, so the pin rises to vdd when en is low.
     - tran bench prints idd_off_ua and v_iref_off over its first 45 ns.
   * - R9
     - A port at 0 V on rfout turns the mixer switches on, so S11 and K are
       judged on another two-port.
     - costs margin on s11, false pass on k
     - Port 2 at vdd/2, S11 taken as Gamma_in with port 2 open.
     - sp bench prints v_rfout_op (0.6 V at tt). The ac bench prints the
       reflection at 2.44 GHz (s11_ac_db); it was not compared point by
       point with the sp bench, whose worst in-band value lies at a band
       edge.
   * - R10
     - A 3 us transient is about 290,000 steps, and its DFT started before
       the circuit woke.
     - costs CI time
     - Wake within 0.5 us (0.39 to 0.41 us on the extraction), tran of
       0.75 us with the DFT over 0.6 to 0.75 us, iip3 of 0.2 us a level
       with the DFT over 0.1 to 0.2 us, no planted fault on tran or iip3.
     - Times per bench in the README (section 6). The planted circuit
       faults F1 and F2 are caught on the sp and ac benches.
   * - R11
     - M1 leaves saturation near -24 dBm per tone when VDS1 is 0.25 V.
     - costs margin on iip3
     - VDS1 at least 0.3 V at ss_cold over mismatch, 0.40 V at tt.
     - iip3 bench at tt, true -35 and -27 dBm per tone: swing 0.128 V at d1
       against 0.252 V of room above VDsat, least VDS of M1 during the
       tones 0.285 V (vds_m1_min_v), IM3 slope 3.20 (schematic with wire
       loads).
   * - R12
     - At 0.1 GHz both ports are reactive, so abs(delta) is about 0.99.
     - cosmetic
     - The 0.9 target applies from 1 to 10 GHz; the limit of 1 holds over
       the whole range.
     - sp bench prints delta_low (0.986 at tt).
   * - S1
     - Lm cannot resonate the interstage at 2.44 GHz while the gain from
       rfin to d1 stays at 2 or less, so Lm could shrink to a wire and every
       row still pass.
     - costs the technique
     - Cd1 and Cs2 (cap_cmim) make the interstage a pi that Lm resonates
       just above the band, and the resonance is a checked figure.
     - Project row interstage (interstage.fint_ghz between 2.45 and
       2.8 GHz at every corner), interstage bench.
   * - S2
     - The pi tuned at tt sits below the band at ss_hot, where NF was
       4.05 dB nominal and 4.51 dB with Lm 10 % high.
     - blocks nf after extraction
     - Lm = 7 nH, Cd1 = 0.44 pF and Cs2 = 0.60 pF chosen for the least NF
       at ss_hot that holds with Lm 10 % off and 60 fF more at d1 and s2.
       The interstage row is narrowed to 2.45 to 2.8 GHz.
     - Schematic: 2.955 / 2.985 / 2.971 / 3.003 dB at ss_hot (nominal,
       Lm 0.9, Lm 1.1, +60 fF). Extraction: ``make crossings`` with Lm
       10 % off at ss_hot, and project row nf_mismatch (mean plus 3 sigma
       of 30 samples at ss_hot).
   * - S3
     - One 1 um replica finger set the core current, so it spread by 12 %
       over 30 samples at tt.
     - costs margin on power and nf
     - Replica of four M1 fingers and eight M2 fingers of 4 um (1/16),
       fed by a reference mirror that multiplies 10 uA by 10.5, spread
       through M1's and M2's rows in the layout.
     - Project row idd_spread (sigma/mean over 30 samples at tt, at most
       0.05): 0.036 on the extraction, 0.029 on the schematic.
   * - S4
     - The PMOS that fed vb2 was in triode, so vb2 followed vdd.
     - costs margin on gain_lv, supply rejection
     - M2 doubled to 512 um for a lower VGS, vb2 fed by an 80 um PMOS with
       a low saturation voltage.
     - ac bench prints vsd_vb2_source and dvb2_dvdd at every corner
       (0.146 at tt); ``make headroom`` prints the margin above VDsat.
   * - S5
     - The iip3 deck drove -41 and -33 dBm, not -35 and -27 dBm.
     - misstates coverage of R11
     - EMF of 11.25 and 28.25 mV.
     - iip3 bench at tt (R11 above).
   * - S6
     - The README gave the mean plus 3 sigma for gain_lv.
     - cosmetic
     - README figures taken from spec/values.csv of the named run.
     - README section 3 against the run's spec/values.csv.
   * - S7
     - Finger-by-finger extraction makes tran and iip3 run past the
       time limits.
     - blocks function, power, iip3
     - 4 um fingers, and parallel fingers merged with m by
       layout/merge_fingers.py, which agrees with Magic's netlist within
       0.0001 dB on ac and sp; tran shortened to 0.75 us with the enable
       rise kept.
     - doc/design_notes.rst section 4 (326 s against 18 s for a 0.15 us
       transient); bench times in the README.
   * - S8
     - Saturation of vb2's source and VDS1 of 0.3 V need more than 1.08 V.
     - costs margin, wastes the tuning
     - M2 sized before the interstage (above).
     - ``make headroom`` at ss_cold: source 64.8 mV above VDsat nominal,
       45 mV least over 30 samples (a budget miss in signoff/pending), VDS
       of M1 0.311 V least; d(vb2)/d(vdd) 0.146 at tt (ac bench).
   * - S9
     - An extracted finger is a one-finger RF device, so M1's modelled gate
       resistance falls from about 5 to about 1 ohm and NF reads low.
     - can pass nf falsely
     - NF recorded both ways; the drawn poly resistance of the gate is
       estimated below the finger view's.
     - ac on the extraction and on one device a PCell
       (``merge_fingers.py --as-pcells``), doc/design_notes.rst section
       4.1: 2.274 against 2.458 dB at tt, both within every row.
   * - S10
     - Eight replica fingers leave no bias budget for a multiplying mirror.
     - costs margin
     - Bias up to 170 uA from vdd: 151 uA at tt, 161 uA at ff_cold.
     - ac bench prints bias_ua at every corner; row idd_spread.
   * - S11
     - A missing substrate tie would be caught by nothing, because every
       rfnmos PCell draws its own ring.
     - wastes the fault
     - F3 draws the Metal4 channel tracks 0.2 um apart.
     - [[fault]] f3_track_space (drc, M4.b) and f3_track_space_rules
       (layout/rules.py, M4.e) in signoff/lna_core.toml.
   * - S12
     - The signed-off extraction simulated every finger as its own
       one-finger RF device, each with the model's gate offset resistance,
       which the kit's RF model assigns to a whole rfnmos PCell, so NF read
       about 0.2 dB low and the gain about 1 dB high.
     - misleads
     - Sign-off on one device a PCell: ``merge_fingers.py --as-pcells``
       writes each schematic MOS as one line with its ng and Magic's
       capacitance, and fails when the finger sums differ from the
       schematic. The finger view stays as a printed check.
     - extracted key of signoff/gazlna.toml; every row at every corner on
       that view (``signoff run signoff/gazlna.toml``); the finger view in
       the core_gain row of signoff/lna_core.toml;
       ``tests/test_merge_fingers.py``.
   * - S13
     - The two-tone plot drew the model's fundamental from its Taylor fit
       up to 0 dBm, far past the transistors' 1 dB compression.
     - misleads
     - Model curves stop where the model's one-tone gain change stays
       within 1 dB of the transistors'; the transistors' one-tone
       compression is drawn beside them.
     - compression bench in both modes at every corner;
       doc/plots/two_tone.png and doc/plots/compression.png from
       ``make datasheet``; ``tests/test_datasheet.py``.
   * - T1
     - In low gain the main and steering units share the noise that the
       high impedance at s2 hides in high gain, so a large step costs
       noise figure quickly.
     - can block nf_low at ss_hot
     - Step near 15 dB (one main unit of six conducting); nf_low row at
       most 12 dB.
     - ac bench prints nf_low_db and the low-gain shares with the steering
       group apart at every corner; rows step and nf_low. Main unit 4.6 of
       F - 1 at tt on the schematic; nf_low 10.74 dB at ss_hot on the
       extraction (budget 10 dB, in signoff/pending).
   * - T2
     - Group gates charged from vb2 at an hg edge pull vb2 down, and added
       bypass slows the wake-up.
     - can block function and power
     - No bypass of the group gates of their own; Cbyp 6.5 pF, ten times a
       group's gate charge; vb2 branch 40 uA on 10 kohm; pull-downs of
       about 10 uA, so the outgoing group hands its current over.
     - tran in both modes at every corner (wake_us, wake_low_us); mode
       bench prints droop_vb2_pct (7.6 % at most at tt on the extraction),
       droop_s2_pct and idd_overshoot_pct; doc/design_notes.rst 1.20 to
       1.22.
   * - T3
     - A mode bench with two edges in one short run cannot judge a 1 us
       settle, and the compression bench had no CPU budget.
     - the check cannot show what it claims
     - Mode bench as two runs from the operating point, one per direction,
       1.2 us each; compression bench of 11 levels in both modes.
     - row mode_settle at every corner; bench times in the README.
   * - T4
     - Steering leaves M1 and d1 as they are, so low-gain linearity stays
       that of the front end.
     - misleads
     - Low-gain rows judge the step, match, noise and the gain drop at
       -20 dBm; iip3_low mirrors the locked -15 dBm.
     - compression bench prints the least VDS of M1 and the swings at d1
       and rfout at every level in both modes, at every corner including
       ss_cold; rows drop20, drop20_low and iip3_low.
   * - T5
     - An hg inverter from vdd draws current with hg floating at mid-rail
       even with en low.
     - misleads
     - hg is gated with en by a NAND in lna_step; the datasheet states that
       hg must be driven while en is high.
     - tran bench with en low and hg at vdd/2 through 1 Gohm prints
       idd_off_hgmid_ua; row off_hg_mid (at most 1 uA). ``make en-cycle``
       (en_cycle bench on the extraction at tt and ss_hot, outside CI):
       hg falls while en is low, and the block wakes in low gain with a
       step of 13.8 and 14.5 dB, drawing 0.19 and 0.22 uA while en is low.
   * - U1
     - The step on the extraction was 1.1 to 2 dB under the schematic's,
       because 127.5 fF of wiring between d2 and s2 bypassed the steering.
     - costs margin on step and s11_low
     - The cascode units are contacted at their strip ends without the
       PCell's Metal2 pads, 31.6 fF remain, most of it inside the PCells.
     - ac on the extraction at every corner (step 14.51 to 15.06 dB);
       ``scripts/cap_classes.py`` runs class by class, doc/design_notes.rst
       8.6.
   * - U2
     - The noise groups named schematic paths, so most of F - 1 fell under
       "other" on the extraction.
     - misleads
     - ``merge_fingers.py --as-pcells`` names every passive after its
       schematic instance, and the groups take the flat names; the
       high-gain units are a group of their own.
     - ac at every corner in both modes: "other" is under 1e-14 of F - 1.
       ``tests/test_merge_fingers.py`` and ``tests/test_noise.py``.
   * - U3
     - The step's off units raised the high-gain NF from 2.46 to 2.73 dB
       at tt, a cost no budget named.
     - costs margin
     - The high-gain, steering and step groups are printed apart in both
       modes, and the NF budget of 3.0 dB at tt holds with them.
     - ac shares at tt and ss_hot: 0.085 of F - 1 at tt, about 0.2 dB
       (doc/design_notes.rst 8.5).
   * - U4
     - Re(Zin) moved with the mode, by 8 ohm at tt.
     - costs margin on s11_low
     - Re(Zin) of both modes and their gap printed by ac and sp; S11 at
       most -12 dB in both modes.
     - ac and sp at every corner: gap 0.8 to 6.7 ohm, 6.7 at ff_cold over
       the 5 ohm target after three attempts (signoff/pending); S11 at
       most -14.1 dB in both modes.
   * - U5
     - The compression and mode benches give gain against the available
       source voltage, ac and tran against v(rfin).
     - misleads
     - Every gain figure of the datasheet names its definition.
     - scripts/datasheet_tables.py labels each gain row;
       ``tests/test_datasheet.py`` fails on a gain row without one.
   * - U6
     - The low-gain mode does not raise the input's compression point or
       IIP3.
     - misleads
     - The datasheet states that the low-gain mode protects the mixer and
       baseband, not the amplifier's input.
     - compression bench in both modes at every corner, iip3 bench in both
       modes at tt.
   * - U7
     - The control nets coupled 75 fF onto M1's gate.
     - costs margin on nf
     - hg, en and the logic nets run at the head of the bias channel, the
       signal nodes at its foot under vss.
     - ``make extract`` runs layout/coupling.py, which fails above 2 fF:
       0.071 fF at most. ``tests/test_coupling.py``.
   * - V1
     - The plan's optimum Ct of 0.8 pF was wrong; the coil and channel
       terms are least near 0.48 pF.
     - blocks nf at ss_hot
     - ``make sizing`` sweeps M1's width both ways from 256 um with Cex = 0
       at 0.7, 0.8 and 0.9 mA.
     - scripts/sizing.py table (doc/design_notes.rst 8.2); M1 192 um, no
       Cex; ac at every corner: NF 2.42 to 3.42 dB.
   * - V2
     - A 15 to 17 dB step on the extraction contradicts nf_low near 10 dB
       at ss_hot.
     - blocks nf_low
     - Step aimed at 13 to 15 dB from a curve of nf_low against step at
       ss_hot; nf_low target 11.5 dB.
     - ac at tt and ss_hot with 1 + 4 + 4, 1 + 5 + 5 and 1 + 6 + 6 units
       (doc/design_notes.rst 8.5); nf_low 9.53 dB at ss_hot.
   * - V3
     - Widening M1 was expected to widen the mode gap of Re(Zin).
     - costs margin on s11_low
     - The gap is an output of ``make sizing``; the steering-drain load
       was tried as the fallback.
     - sizing table (the gap grows as M1 narrows here); three recorded
       attempts in doc/design_notes.rst 8.6; make crossings in low gain
       with Lm 10 % off.
   * - V4
     - A bias near 100 uA holds only with droop, wake-up and spread at
       their limits.
     - costs margin on idd_spread, function, power
     - Bias 110.7 uA at tt with copies of 5 uA, replica 83 uA, vb2 branch
       25 uA, Cbyp 2.9 pF.
     - bias_ua at every corner; idd_spread 3.85 % over 30 samples; tran in
       both modes at every corner (wake-up 0.36 to 0.48 us); mode bench
       droop 7.7 to 10.0 %.
   * - V5
     - The ESD pair conducts only near +8 dBm while M1's gate passes the
       supply first; the kit's pin order is VDD PAD VSS.
     - misleads
     - diodevdd_2kv and diodevss_2kv in gazlna with VDD PAD VSS; the
       datasheet gives the largest safe input and claims no rating.
     - ``make esd`` (schematic transient at tt, +5 and +10 dBm, outside
       CI): peak VGS of M1 2.51 and 3.89 V, diode currents up to 9.8 mA
       (doc/design_notes.rst 8.8).
   * - W1
     - Every coil at 0.9 or 1.1 times its value, 16 combinations, on the
       extraction of the third release: worst S11 from 2.40 to 2.48 GHz
       -8.01 dB at tt and -6.23 dB at ss_hot in high gain, -7.35 dB at
       ss_hot in low gain.
     - can block s11 in silicon
     - Cex 0.05 pF from g1 to ls, Lg 11.0 nH, Ls 1.95 nH; candidates A to
       E recorded (doc/design_notes.rst 9.2).
     - Own rows s11_coils and s11_coils_low at every corner on the
       extraction (coils bench, benches/coils.sp and gazlna/coils.py,
       coil values read with ``.csparam``): -8.19 dB at worst in high gain
       and -8.62 dB in low gain; ``tests/test_coils.py`` on a stub deck.
       The -9 dB target is missed (signoff/pending, budget_s11_coils).
   * - W3
     - The safe input was extrapolated from one run against the top of
       the supply, where the kit's parameter file sets 1.6 V on every
       terminal pair.
     - misleads
     - gazlna/safe_input.py reads the limits from the kit's
       sg13g2_moslv_parm.lib under PDK_ROOT and brackets the largest safe
       tone of each mode within 1 dB.
     - ``make safe-input`` (extraction, tt, ff_cold and ss at 1.32 V and
       -20 C, outside CI; doc/design_notes.rst 9.6);
       ``tests/test_safe_input.py`` on a typed parameter file and stub
       waveforms.
   * - W4
     - The gain rose by about 1.3 dB for every 0.2 nH of Ld and tilted
       upward across the band at every corner.
     - costs margin (gain spread)
     - Tank chosen from the least gain over the coil combinations, the
       tilt and the NF at ss_hot: Ld 4.8 nH, Rdeq 2.0 kohm, detuned above
       the band (doc/design_notes.rst 9.3).
     - Coils bench at every corner: least gain 17.76 dB or more (was
       14.71 dB), tilt -0.74 to 1.29 dB; the 1 dB tilt target is missed
       at tt and ff_cold (signoff/pending, budget_tilt).
   * - W5
     - README section 4 and the drc_wide_space reason did not follow
       ``make rules``; ``make lm-sweep`` ended with an error when any
       point found no match.
     - misleads
     - The figures follow the run; unmatched points are printed and the
       target fails only where the chosen point or a file is missing.
     - ``make rules`` in CI runs layout/rules_table.py against README
       section 4 (``tests/test_rules_table.py``);
       ``tests/test_lm_sweep.py``.
   * - W7
     - The centre reactance of the input loop spread from -10 to +6 ohm
       over the corners and modes; a -10 dB target would cost the figure
       of merit.
     - budget conflict
     - Target -9 dB with the rows at -8 dB; the spread is a budget line
       of 8 ohm; figure of merit at least 10.
     - Coils bench (x_centre_ohm, x_centre_low_ohm): 19.1 ohm of spread,
       missed (signoff/pending, budget_x_spread); fom row 10.75 at tt.
   * - W8
     - d2 swings above the supply and the main and high-gain units have
       their bulk on vss, so VDB = V(d2) passes 1.6 V near -22 dBm in
       high gain.
     - misleads by about 22 dB
     - The safe input of each mode is given from every terminal pair of
       M1 and of every M2 unit, with the level above which low gain must
       be selected.
     - ``make safe-input``; the compression bench prints the peak of
       V(d2) and the least VDS of M2 at every level in both modes
       (``tests/test_post.py``).
   * - W9
     - The tank resonated near 2.78 GHz; the compression point did not
       show d2's limit.
     - wrong claim; costs margin on drop20
     - Tank chosen as in W4; V(d2) and M2's VDS printed.
     - Coils bench and compression bench at every corner: drop20 0.045
       to 0.092 dB (doc/design_notes.rst 9.4).
   * - W11
     - signoff's statistic "3sigma" printed the mean plus three sigma for
       the minimum row gain_lv.
     - the row cannot fail where it should (tool)
     - 'tool:' row gain_lv_statistic in signoff/pending; own row
       gain_lv_lower on the negated gain.
     - gain_lv_lower at ss_cold and ss_hot over the same 30 samples:
       -23.03 and -22.51 dB (doc/design_notes.rst 9.5).
   * - W12
     - The sp bench's pad run restored hg with ``{vdd}``, which ngspice's
       control language leaves unevaluated, so it ran in low gain.
     - wrong S11 in the documents
     - A variable holds hg's level.
     - ``post_sp`` refuses such a run (``tests/test_post.py``).
