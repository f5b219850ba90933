====================
gazlna design notes
====================

1 Design failures
=================

Each failure met while designing is kept here with its cause and fix.
Figures are from the schematic at tt unless a corner is named.

1.1 Interstage pi with 4 pF capacitors
--------------------------------------

The first interstage had 4 pF cap_cmim at d1 and at s2 with Lm = 2.1 nH.
The ac bench gave NF = 5.0 dB and 12 dB of gain, with shares of 0.38 from
the resistance of Lm and 0.44 from M2. At Q = 10 the low-impedance loop
Cd1-Lm-Cs2 is a series resonance, so the coil's noise voltage drives a large
current and the loop loss limits how far the impedance at s2 rises. The
capacitors were cut to 0.86 pF and Lm raised to 8.05 nH, which gives
NF = 3.17 dB and 19.3 dB.

1.2 Reference switch starved at 1.08 V
--------------------------------------

The enable switch first sat in series with iref, with its source at vb1
(0.6 V) and its gate at en. At 1.08 V its drive was 0.5 V, near threshold
at ss_hot and below it at ss_cold, so the pin rose to 1.01 V and the core
current fell to 0.91 mA. The replica is now opened at its foot, where the
switch sees the whole supply, and vb1 is passed to Rb through a gate that
carries no DC current.

1.3 NMOS pass gate to vb1 too weak when cold
--------------------------------------------

With an NMOS alone between the replica and vb1, its resistance at ss_cold
was so high that Cin charged over microseconds. The supply current still
rose from 1.58 to 1.77 mA between 0.8 and 4 us, inside the window of the
tran bench (a 4 us transient of the tran deck without its tone, run by
hand at ss_cold). A PMOS was added to make a transmission gate, and the tran
bench now gives wake_us = 0.53 at ss_cold.

1.4 Slow wake-up
----------------

The first tran run woke in 0.78 us, after the DFT window had started. The
10 uA vb2 branch charged a 5 pF Cbyp and the 10 uA reference charged a
5 pF Cin. Cin and Cbyp were cut to 3 pF and the vb2 branch raised to 20 uA,
which gives wake_us = 0.46 at tt and 0.44 to 0.53 over the corners, near
the 0.5 us target.

1.5 Negative input conductance below the band
---------------------------------------------

With Cd1 = Cs2 = 0.6 pF and Lm = 10.9 nH, the sp bench at ff_cold gave
K = 2.15 at the nominal Lm but K = 1.03 with Lm 10 % high and -0.24 with Lm
20 % high, near 0.6 GHz. Below the resonance of Lm with Cd1 the load at d1
is inductive, and Cgd1 turns it into a negative conductance at the gate
(the mechanism of R4). Larger capacitors (0.86 pF) with a smaller Lm
(8.05 nH) keep the resonance at 2.42 GHz and give K of at least 5.97 with
Lm 20 % high or low.

1.6 Repeated vector names in raw files
--------------------------------------

spicelib stops on a binary raw file in which a name occurs twice, and PSP
devices write their flicker entry twice. ``gazlna.rawfile`` renames each
repeat (``name#2``) in a temporary copy before reading.

2 Budget misses
===============

The following targets of the design budget are missed on the schematic and
are listed in signoff/pending. No limit of the specification is missed.

- The voltage gain from rfin to d1 is 3.9 at tt, against a target of 2. At
  the pi resonance the pi passes about the input resistance of M2 (near
  45 ohm) to d1, so the gain is the transconductance from rfin (about
  60 mS) times that. A plain cascode with no pi gives 2.5 (``make
  lm-sweep``). The input stays matched and stable, which is what the target
  protects (project rows re_zin and k).
- The noise figure at tt is 3.17 dB against 3.1 dB.
- vb2 at ss_cold is 0.98 V against vdd - 0.2 V = 0.88 V. At 10 A/m the VGS
  of M2 is near 0.65 V there, so a VDS1 of 0.3 V needs vb2 near 1 V. The
  PMOS mirror output then has about 0.1 V and runs below 20 uA.
- VDS of M1 at ss_cold is 0.30 V, and 0.28 V in the worst of the 30
  mismatch samples, against 0.3 V. It is bounded by vb2, above.
- Wake-up takes 0.53 us at ss_cold and 0.51 us at ss_hot against 0.5 us.
- One tran run takes 180 s of one core against 120 s. A 16 ps step limit
  took as long, so the step is set by the error control of ngspice.

3 Interstage inductor
=====================

``make lm-sweep`` sweeps Lm from 0 to 30 nH with Cd1 and Cs2 in place and
matches Lg and Ls again at each value. The least noise figure, 2.99 dB, is at
6 and 7 nH, where the pi resonates above the band (2.58 GHz at 6 nH, from the
interstage bench at tt with coil_lm = 6n and Lg and Ls at their design
values). Lm = 8.05 nH was chosen because it puts the pi resonance at
2.42 GHz at tt (2.32 to 2.53 GHz over the corners, project row interstage)
with the cascode share near its least (0.21 at 7 nH, 0.22 at 8.05 nH).

Against Lm shorted with the capacitors in place (the ablation), the
resonant Lm gains 2.1 dB of noise figure and 2.8 dB of gain. Against a plain
cascode with neither Lm nor the capacitors (``--without-pi``), it loses
0.46 dB of noise figure and 1.9 dB of gain. The resistance of a Q = 10
coil in the signal path costs more than the cascode noise that the
resonance removes, because the interstage capacitance of sg13_lv devices is
small (about 0.15 pF at each node).
