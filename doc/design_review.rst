=============================
gazlna design review findings
=============================

1 Findings
==========

The plan was broken by working concrete cases through it. Each finding
below names its failing case, its severity, the fix taken in the design and
the test or run that covers it. Figures are from the schematic, in the runs
named in the README (section 4), unless a row says otherwise.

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
       3.49 dB at 85 C, within 0.02 dB, from ngspice.
   * - R2
     - sg13_lv_nmos defaults to rfmode = 0, which leaves out about 40 ohm
       of gate resistance per instance and its noise.
     - blocks nf
     - M1 and M2 use rfmode = 1, and M1 is eight instances (5 ohm).
     - ac bench prints nf_share_gate: 0.050 at tt, 0.055 at ss_hot. The
       extracted netlist is not read yet, because the core is not drawn.
   * - R3
     - The load's noise share is 1 / (Rs Gm Av), 0.16 to 0.24 at 16 dB.
     - costs margin on nf
     - Gain of 19 dB at tt, core current 1.76 mA, NF split restated.
     - ac bench shares at tt and ss_hot (README, section 3).
   * - R4
     - With Lm resonating the interstage, d1 sees a large inductive
       impedance and Cgd1 drives Re(Zin) below zero, so S11 and K fail.
     - blocks s11, k
     - Lm is chosen from ``make lm-sweep`` with Lg and Ls matched again.
       The project rows re_zin (at least 40 ohm) and interstage hold the
       match and the resonance at every corner. The gain from rfin to d1
       is 3.9, not 2 (listed in signoff/pending).
     - ``make lm-sweep`` and the ablation; sp bench at ff_cold with Lm at
       plus and minus 20 %: K at least 5.97, S11 at most -20.3 dB.
   * - R5
     - A replica at M1's density sets no VDS, so VDS1 follows mismatch and
       M1 can leave saturation at ss_cold.
     - blocks gain_lv, gain
     - Wide-swing cascode replica, vb2 from its own diode on an rppd level
       shift.
     - ac bench prints vds_m1 and vds_m1r over the 30-sample runs at
       ss_cold and ss_hot (row gain_lv).
   * - R6
     - The DC drop of Lm is not seen by the replica.
     - costs margin
     - An rppd of 176 times the DC resistance of Lm sits in the replica.
     - ac bench at ss_cold: VDS of M1 0.30 V, of the replica 0.29 V.
   * - R7
     - The kindest pairing of passive and transistor corners hides up to
       1.7 dB of gain.
     - costs margin, can block gain_lv
     - The locked corners pair ss with low rppd and ff_cold with high rppd.
     - The crossings make target is not written yet (signoff/pending).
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
     - Wake within 0.5 us (0.46 us at tt), tran of 1.2 us with the DFT over
       0.8 to 1.2 us, iip3 over 0.2 to 0.4 us, no planted fault on tran or
       iip3.
     - Times per bench from signoff's logs in the README (section 5).
   * - R11
     - M1 leaves saturation near -24 dBm per tone when VDS1 is 0.25 V.
     - costs margin on iip3
     - VDS1 near 0.3 V at ss_cold and 0.45 V at tt.
     - iip3 bench prints swing_d1_v, swing_d2_v and im3_slope at -35 and
       -27 dBm per tone.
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
     - Cd1 and Cs2 (cap_cmim, 0.86 pF each) make the interstage a pi that
       Lm (8.05 nH) resonates at 2.42 GHz, and the resonance is a checked
       figure.
     - Project row interstage (interstage.fint_ghz between 2.2 and
       2.7 GHz at every corner), interstage bench.
