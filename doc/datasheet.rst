================
gazlna datasheet
================

2.44 GHz low-noise amplifier for IEEE 802.15.4 receivers, IHP SG13G2

1 Description
=============

gazlna is a low-noise amplifier hard block for the 2.40 to 2.48 GHz band
of an IEEE 802.15.4 receiver. It is an inductively degenerated cascode of
thin-oxide NMOS (sg13_lv_nmos with rfmode = 1) that draws 0.863 mA from
1.2 V (1.04 mW, extracted, section 9) and drives the sources of a passive mixer's
four switches through a coupling capacitor. A series inductor Lm between
the drain of the input device and the source of the cascode forms a pi
with two cap_cmim capacitors and resonates just above the band, so the
cascode adds little noise. The bias is a replica of the input device at
1/9.6 and of the cascode at 1/12, fed by a reference mirror and held off
by the enable pin, which is made of transistors. This third edition
describes the low-current release with the match over coil tolerance,
the tank and the safe input of the fourth release. Its figure of merit,
gain in dB over (NF in dB less 1) times power in mW, is 10.75 at tt on
the extraction,
against 6.6 for the optimized LNA of the reference paper (section 4). The
kit's 2 kV ESD diodes sit at rfin (section 15).

The gain has two modes, selected by the pin hg. The cascode M2 is split
into eleven equal units that share its source s2. The main unit always
drives the tank. Five high-gain units drive the tank in high gain, and
five steering units, whose drains are on vdd, take their place in low
gain. The width that conducts at s2, the current of M1 and the input
match therefore stay nearly the same in both modes, while the share of the
signal current that reaches the tank falls to that of the main unit. The
step is 13.9 to 14.6 dB on the extraction (section 10).

The four coils are lumped models with Q = 10 at 2.44 GHz and lie outside
the drawn core (lna_core). Every other part is a device of the kit:
sg13_lv_nmos and sg13_lv_pmos, rppd resistors and cap_cmim capacitors.

The signal path is shown below.

::

                 lna_input                     lna_cascode           lna_tank
          Lg      Cin                 Lm                       vdd --+-------+------+
 rfin --(coil)-lg--||--g1--+   d1---(coil)---s2--+                  Ld     Rdeq    Ct
                           |    |             |   |                  |       |      |
                    M1 gate|   Cd1           Cs2  M2 sources    d2 ---+-------+------+--||-- rfout
           vb1 --Rb--------+    |             |   main unit, gate vb2                 Cc   (mixer)
                    M1 source = ls            |   high-gain units, gate vbh, drains on d2
                    ls --(coil Ls)-- vss     vss  steering units, gate vbl, drains on vdd
 iref, en --> lna_bias (replica of M1 and M2, enable) --> vb1, vb2 (Cbyp to vss)
 hg, en --> lna_step (NAND, transmission gates) --> vb2 to vbh (hg high) or to vbl (hg low)
rfin: diodevdd_2kv to vdd and diodevss_2kv to vss (the kit's ESD pair)

2 Pins
======

The block has the pins of gazlna below. The drawn core adds the five coil
terminals lg, ls, d1, s2 and d2 on TopMetal1, and rfout, at its lower and
right edges, with iref, en, hg, vdd and vss in Metal4 on its left edge.

.. list-table::
   :header-rows: 1
   :widths: 10 12 78

   * - pin
     - direction
     - function
   * - rfin
     - input
     - RF input from a 50 ohm source, AC coupled inside the block (DC 0 V).
       The kit's diodevdd_2kv and diodevss_2kv sit on it.
   * - rfout
     - output
     - RF output to the sources of the mixer switches, through Cc (5 pF)
   * - iref
     - input
     - reference current of 10 uA sourced into the pin. The pin rises to
       the reference's supply when en is low.
   * - en
     - input
     - enable, CMOS level. vdd turns the block on, vss turns it off.
   * - hg
     - input
     - gain select, CMOS level. vdd selects high gain and vss low gain
       (13.9 to 14.6 dB less on the extraction). hg has no pull-up or
       pull-down of its own.
   * - vdd
     - supply
     - 1.08 to 1.32 V
   * - vss
     - ground
     - substrate and ground

hg must be driven while en is high, because a mid-level hg half-opens both
transmission gates of lna_step. This follows from the circuit and was not
simulated. While en is low, hg is ignored. The NAND of hg and en holds
both unit groups at vss, so a floating or mid-level hg draws no current,
and a change of hg takes effect when en rises (section 10.4).

The drawn core lna_core has the pins below, in the order of its
``.subckt`` line. Its LEF abstract and its xschem symbol carry the same
directions and uses (section 16).

.. list-table::
   :header-rows: 1
   :widths: 10 12 12 66

   * - pin
     - direction
     - use
     - connection
   * - lg
     - input
     - signal
     - Lg from rfin, to Cin and M1's gate
   * - ls
     - inout
     - signal
     - M1's source, to Ls and vss
   * - d1
     - inout
     - signal
     - M1's drain and Cd1, to Lm
   * - s2
     - inout
     - signal
     - M2's sources and Cs2, to Lm
   * - d2
     - inout
     - signal
     - M2's drains and the tank, to Ld and vdd
   * - rfout
     - output
     - signal
     - as on gazlna
   * - iref, en, hg
     - input
     - signal
     - as on gazlna
   * - vdd
     - inout
     - power
     - as on gazlna
   * - vss
     - inout
     - ground
     - as on gazlna

3 Operating conditions
======================

The figures of this datasheet hold under the conditions below.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - parameter
     - min
     - typical
     - max
     - unit
   * - supply vdd
     - 1.08
     - 1.2
     - 1.32
     - V
   * - temperature
     - -20
     - 27
     - 85
     - C
   * - reference current into iref
     -
     - 10
     -
     - uA
   * - source impedance at rfin
     -
     - 50
     -
     - ohm
   * - coils Lg, Ls, Lm, Ld (Q = 10 at 2.44 GHz)
     -
     - 11.0, 1.95, 7, 4.8
     -
     - nH

The load at rfout is four mixer switches of 10 um by 0.13 um (five
fingers) with their gates at the LO mid level, a 20 kohm common-mode feed
and 20 fF of wire. The reference comes from a PMOS mirror output, so the
pin has the compliance of a real reference. hg and en are driven through
1 kohm. The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C), ss_hot
(1.08 V, 85 C) and ff_cold (1.32 V, -20 C). The slow corners take the low
rppd and high cap_cmim corners and ff_cold the opposite.

4 Electrical characteristics
============================

Every row is judged at every corner that it names, with 30 fixed-seed
mismatch samples where the row says so. The extracted figures come from
``signoff run signoff/gazlna.toml``, which simulates lna_core from its
extraction written back as one device a PCell
(build/extracted/lna_core_pcells.spice, the view the kit's RF model
describes) and the coils from their SPICE model. The schematic figures
come from ``signoff sim signoff/gazlna.toml --schematic`` in
``make datasheet``, with no wire loads. The model figures are printed by
the model bench in each of those runs. The tables are written by
scripts/datasheet.py from those runs' logs and values, and section 14
names the runs behind them. The locked rows judge the high-gain mode, and
the rows of the low-gain mode are the project's own.

Two definitions of gain are used, and every gain figure of the tables
names its own. The ac, tran, mode and en_cycle benches give the voltage
gain from rfin to rfout, v(rfout)/v(rfin). The compression bench gives
v(rfout) over the available source voltage, half the EMF, so it reads
higher where Re(Zin) is above 50 ohm and lower where it is below. At tt on
the extraction, where Re(Zin) is 54.7 ohm in high gain and 55.2 ohm in low
gain, the ac bench gives 23.30 dB and the compression bench 23.81 dB at
-30 dBm in high gain, and 9.40 and 9.84 dB in low gain.

The figure of merit is set beside the reference paper's below, from the
sign-off run. The trade-off bench (``make tradeoff``, on the extraction at
tt) sweeps the reference current from 5 to 20 uA. The plot after the
table shows noise figure and gain against supply power for the sizes of
the second and third releases and for this circuit, from the same bench.
The second release reached a figure of merit of 5.7 at most and the third
11.13 at 0.77 mW. This circuit reaches 11.21 at 0.757 mW (7.1 uA), where
its noise figure at tt is 3.61 dB, and the nominal 10 uA gives 10.75 with
3.09 dB.

.. include:: datasheet_merit.rst

.. image:: plots/tradeoff.png

gain_lv, the gain at 1.08 V on the slow process, is a minimum row judged
as the mean less three sigma of 30 mismatch samples. In the sign-off run
of section 14 signoff printed two figures for it at each corner, the mean
less and the mean plus three sigma (23.03 and 23.65 dB at ss_cold, 22.51
and 23.22 dB at ss_hot), and judged the row on the lower; in the third
release's run it printed only the mean plus three sigma. The own row
gain_lv_lower holds the same samples' gain times -1 to at most -9 dB as
the mean plus three sigma, -23.03 dB at ss_cold and -22.51 dB at ss_hot,
which is the mean less three sigma of the gain with its sign changed, and
stands in for the locked row's statistic (signoff/pending,
gain_lv_statistic).

.. include:: datasheet_results.rst

5 Frequency response
====================

S11 and S21 from 0.1 to 10 GHz in both modes are shown below on the
extraction at the four corners, from the sp bench of the sign-off run.
S11 is the reflection at rfin with port 2 open, so the mixer is the only
load (Gamma_in = S11 + S12 S21 / (1 - S22)). S21 is taken with port 2 at
50 ohm and vdd/2. The low-gain S11 follows the high-gain one closely,
because the width that conducts at s2 does not change with the mode,
while S21 falls by the step. The Touchstone views of section 16 give the
same block without the mixer.

.. image:: plots/s_parameters.png

Noise figure and gain from 2.3 to 2.6 GHz in both modes are shown below
at each corner, from the whole amplifier's ac and noise runs (solid) and
from the model (dashed) of the same sign-off run. The two lie within
0.03 dB of each other everywhere, so the dashed lines hide under the solid
ones.

.. image:: plots/nf_gain.png

The coils are lumped models; in silicon each may lie 10 % off. The coils
bench of the sign-off run sets Lg, Ls, Lm and Ld at 0.9 or 1.1 times their
values in all 16 combinations, and the table "Coil tolerance on the
extracted layout" of section 4 gives its figures in both modes at every
corner. S11 from 2.40 to 2.48 GHz stays at -8.19 dB or below in high gain
and -8.62 dB or below in low gain (rows s11_coils and s11_coils_low, at
most -8 dB; the design target of -9 dB is met at ff_cold in both modes
and in low gain at tt and ss_hot only). With nominal coils the high-gain
gain tilts by -0.74 to 1.29 dB across the band, and over the combinations
it spans 17.76 to 25.56 dB across the band and the corners. The worst
noise figure over the combinations is 4.16 dB, at ss_hot.

6 Noise
=======

The noise factor (F - 1) splits by contributor as below on the schematic,
in both modes. On the extraction the groups take the flat names of the
written-back netlist, and less than 1e-14 of F - 1 falls under other. At
tt in high gain the extraction gives 0.38 for the match (Lg, Ls, Cin, Cex
and the ESD pair), 0.028 for the gate resistance, 0.19 for M1, 0.12 for
the cascode group, 0.12 for the high-gain units, 0.096 for the load, 0.0027
for the mixer fixture at rfout, 0.035 for the bias and 0.072 for lna_step
with the bench's hg resistor, 1.04 in all. The design budget of the third
release, 3.0 dB at tt, is missed by 0.09 dB (section 14).

.. include:: datasheet_noise.rst

With 100 fF more at rfin for the bond pad and its wiring, the noise
figure in high gain at tt is 3.14 dB on the extraction (ac bench,
nf_pad_db, in the clean-clone run of section 14), 0.05 dB above the block
alone.

7 Linearity
===========

The iip3 bench drives two tones at 2.44 and 2.45 GHz of -35 and -27 dBm
available each in high gain, and of -35 dBm in low gain, and takes the
intercept from the -35 dBm level. The plot below shows the model's
fundamental and IM3 at rfout against the level of each tone at tt, with
the bench's points and the one-tone compression of the transistors on the
extraction. The model's curves stop where its one-tone gain change leaves
the transistors' by more than 1 dB, because its Taylor fit of M1 does not
hold beyond that.

.. image:: plots/two_tone.png

On the extraction the bench gives an IIP3 of -2.51 dBm in high gain and
-6.98 dBm in low gain at tt, and the model -9.30 dBm in high gain and
-8.71 dBm in low gain. The model takes gm and gm3 of M1 from a DC sweep at
its bias and leaves out the feedback of Ls, the terms above the third
order, the drain side and the output conductance. The bench's IM3 slope
between -35 and -27 dBm is 2.22 on the extraction. The 6.8 dB gap in high
gain was not traced in this release; the model is not used for the
linearity records until it is.

The compression bench steps one tone from -30 to -5 dBm in 2.5 dB levels
in both modes. The plot below shows the gain and the least VDS of M1 at
each level on the extraction, and section 10.5 gives the figures.

.. image:: plots/compression.png

8 Stability
===========

Rollett K and abs(delta) from 0.1 to 10 GHz in high gain are shown below
on the extraction. K is at least 7.81 and abs(delta) at most 0.985 at
every corner in high gain, and K is at least 66.6 and abs(delta) at most
0.985 in low gain, so the amplifier is unconditionally stable over that
range in both modes.

.. image:: plots/stability.png

9 Supply current and enable
===========================

The figures below are from the extracted sign-off run of section 14 (ac
and tran benches, row idd_spread). At tt the block draws 0.863 mA
(1.039 mW in the tran bench, 1.036 mW at the ac bench's operating point),
of which 110.7 uA is bias, and the supply power in low gain is the same
within 0.05 %. Over 30 mismatch samples at tt the supply current spreads
by 3.8 % (sigma over the mean). After en rises the supply current and vb2
settle within 0.38 us at tt in both modes and within 0.36 to 0.48 us at
the other corners. With en low the block draws at most 0.010 uA with iref
at the reference's supply, with hg driven or held at vdd/2 through
1 Gohm.

10 Gain step
============

10.1 Step and match
-------------------

The table below gives the step, high-gain less low-gain gain from the ac
bench (both against v(rfin)), and Re(Zin) at 2.44 GHz in both modes.

.. list-table::
   :header-rows: 1

   * - corner
     - step, extracted (dB)
     - step, schematic (dB)
     - Re(Zin) high / low, extracted (ohm)
     - Re(Zin) high / low, schematic (ohm)
   * - tt
     - 13.90
     - 14.97
     - 54.7 / 55.2
     - 66.3 / 61.5
   * - ss_cold
     - 14.64
     - 15.19
     - 54.1 / 60.2
     - 64.8 / 67.4
   * - ss_hot
     - 14.35
     - 14.68
     - 49.0 / 55.2
     - 59.0 / 62.7
   * - ff_cold
     - 13.90
     - 15.16
     - 61.8 / 55.1
     - 70.4 / 60.5

The cascode units are contacted at their strip ends, so only 31.6 fF of
wiring remains between d2 and s2, most of it inside the kit's PCells, and
the extraction loses 0.3 to 1.3 dB of step against the schematic
(doc/design_notes.rst, section 8.6). The load at s2 differs between the
modes, so Re(Zin) of the two modes differs by 0.5 to 6.7 ohm on the
extraction, over the 5 ohm target at ss_cold, ss_hot and ff_cold. S11
with nominal coils is -14.5 dB or below in both modes at every corner.

10.2 Noise in low gain
----------------------

In high gain the high impedance at s2 hides the noise of the cascode. In
low gain the main and steering units share M1's signal current, and their
partition noise reaches the tank. On the extraction at tt the cascode
group (mostly the main unit) gives 3.09 of F - 1 in low gain, the steering
units 0.15, the high-gain units 0.04 and the load 3.31, against 0.12,
0.0006, 0.12 and 0.096 in high gain. The low-gain noise figure is 8.13 to
10.53 dB on the extraction and 8.60 to 10.87 dB on the schematic. A larger
step raises it by about 0.7 dB a dB, because the main unit's share of the
width falls.

10.3 Mode change
----------------

The mode bench changes hg at 50 ns from the operating point, once in each
direction, with a -40 dBm tone. The figures below are the larger of the two
edges on the extraction.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - gain within 0.5 dB of its final value (us)
     - 0.010
     - 0.011
     - 0.014
     - 0.008
   * - largest move of vb2 (%)
     - 8.7
     - 8.0
     - 7.7
     - 10.0
   * - largest move of s2 (%)
     - 21.5
     - 23.1
     - 21.2
     - 22.7
   * - supply-current overshoot (%)
     - 33.9
     - 28.8
     - 24.1
     - 50.7

The pull-downs of lna_step are weak (about 10 uA), so the outgoing group
keeps conducting until the incoming one takes over (doc/design_notes.rst,
section 1.21). s2 still moves by 21 to 23 % at an edge, while the gain
settles within 15 ns.

10.4 hg while en is low
-----------------------

With en low the NAND of lna_step holds vbh and vbl at vss, whatever hg
does. A floating hg is therefore harmless while en is low, and the tran
bench holds hg at vdd/2 through 1 Gohm with en low, where the block draws
0.0002 to 0.010 uA (row off_hg_mid). With en high hg must be driven. The
en_cycle bench (``make en-cycle``, outside CI) starts in high gain, takes
en low at 50 ns, takes hg low at 150 ns and en high again at 250 ns. On the
extraction the block wakes in low gain. The step from before en fell to
after en rose is 14.55 dB at tt and 14.74 dB at ss_hot. The gain settles
within 0.5 dB 0.25 us after en rises at tt and 0.28 us at ss_hot, and
while en is low the block draws 0.099 uA at tt and 0.117 uA at ss_hot.

10.5 Compression
----------------

The low-gain mode cuts the swing that reaches the mixer and the baseband
and at d2. Steering leaves M1 and d1 as they are, so it does not raise the
IIP3 (section 7). Its input 1 dB point lies 1.4 to 2.2 dB above the
high-gain one; at -15 dBm at tt the least VDS of the M2 units is 0.14 V
in high gain against 0.56 V in low gain.
The input 1 dB compression point on the extraction is given below, against
the available source power, with the gain drop at -20 dBm (against the
available source voltage) and the tables of section 4.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - input 1 dB point, high gain (dBm)
     - -14.7
     - -16.3
     - -15.5
     - -13.8
   * - input 1 dB point, low gain (dBm)
     - -12.6
     - -14.9
     - -14.1
     - -11.6
   * - gain drop at -20 dBm, high / low gain (dB)
     - 0.07 / 0.19
     - 0.06 / 0.21
     - 0.05 / 0.16
     - 0.09 / 0.28
   * - peak swing at rfout at -20 dBm, low gain (V)
     - 0.098
     - 0.093
     - 0.087
     - 0.090
   * - peak V(d2) up to -20 dBm, high / low gain (V)
     - 1.69 / 1.30
     - 1.56 / 1.17
     - 1.51 / 1.17
     - 1.81 / 1.41
   * - least VDS of the M2 units up to -20 dBm, high / low gain (V)
     - 0.39 / 0.68
     - 0.33 / 0.63
     - 0.36 / 0.62
     - 0.47 / 0.73

The peak of V(d2) is the VDB of the main and high-gain units, whose bulk
is on vss; it passes the kit's 1.6 V below -20 dBm in high gain at tt and
ff_cold while the gain has hardly dropped, so the compression point does
not show that limit. Section 15.1 gives the largest safe input of each
mode.

.. image:: plots/compression.png

The IIP3 in low gain is -6.98 dBm at tt against -2.51 dBm in high gain
(section 7).

11 Interstage inductor
======================

The table below compares the chosen pi with a plain cascode (no Lm, Cd1
or Cs2, Lg and Ls matched again), from scripts/lm_sweep.py on the
schematic with the estimated wire loads, in high gain, in the working tree
on this circuit. The ablation with
Lm shorted and the pi capacitors in place found no match for Zin = 50 ohm
within the script's 12 Newton steps on this release's sizes, so it has no
row (doc/design_notes.rst, section 1.34).

.. list-table::
   :header-rows: 1

   * - circuit
     - NF at tt (dB)
     - gain at tt (dB)
     - NF at ss_hot (dB)
     - gain at ss_hot (dB)
   * - chosen pi, Lm = 7 nH
     - 3.088
     - 23.62
     - 3.636
     - 23.98
   * - plain cascode
     - 3.209
     - 24.61
     - 3.809
     - 23.16

Against the plain cascode the resonant Lm gains 0.12 dB of noise figure
at tt and 0.17 dB at ss_hot at 0.8 mA, against 0.33 and 0.40 dB on the
third release's circuit, whose match had no Cex.

12 Layout
=========

The drawn core is 430.4 um by 121.0 um (52074 um2) without the coils. It
is clean in the kit's DRC deck and matches its schematic in LVS, 73
devices and 11 ports (``signoff run signoff/lna_core.toml``). M1 and M2
lie in two rows with their replica fingers spread among their units and
dummies at the ends. M2's row holds the eleven units in the order H S H S
S M H S H H S (H high-gain, S steering, M main), so that the centroid of
every group lies on the main unit. The cascode units are contacted at the
ends of their strips, and the control nets run at the head of the bias
channel, away from the signal nodes under vss, with at most 0.071 fF from
any of them to g1, lg, d1, s2 or d2.

.. image:: ../layout/lna_core.png

13 Model
========

gazlna/model.py cascades the input, cascode and tank blocks as noisy
two-ports in scikit-rf. Each block's S-parameters and noise correlation
come from its own ``.sp`` run at the same corner, cut from the same
netlist as the whole amplifier, so the model and the transistors are
compared on one view. It runs every block once in each mode, with hg held
as in the whole amplifier that it is compared with. Its noise figure
agrees with the whole amplifier's within 0.0037 dB from 2.3 to
2.6 GHz in high gain and within 0.0080 dB in low gain at every
corner on the extraction, against the 0.5 dB of the rows model_nf and
model_nf_low. It gives IIP3 from a DC sweep of M1 and the voltage gain of
the input match, and it draws the two-tone curves of section 7. At tt it
gives -9.30 dBm in high gain and -8.71 dBm in low gain, against -2.51 and
-6.98 dBm from the iip3 bench. The model holds only M1's cubic term, which
the step leaves as it is, so its IIP3 hardly moves with the mode, while
the bench's falls by 4.5 dB in low gain. The cause of either gap was not
traced in this release. The model tables of
section 4 give its figures in both modes. doc/design_notes.rst (section 7)
gives its equations and what each leaves out.

The IP has no clocked logic. The enable and gain-step gates are
transistors inside lna_bias and lna_step, so there is no SystemVerilog, no
logic flow and no logic fault.

14 Verification
===============

The figures of this datasheet come from the runs below.

.. list-table::
   :header-rows: 1

   * - view
     - run
   * - extracted
     - ``signoff run signoff/gazlna.toml`` in ``make signoff`` in the
       working tree on the circuit of commit fcfdca9, verdict SIGNOFF PASS
   * - extracted, bond pad (sections 6 and 15)
     - ``signoff run signoff/gazlna.toml`` in the clean-clone run of
       ``.ci/run`` that README section 7 records, on the same circuit,
       verdict SIGNOFF PASS
   * - schematic
     - ``signoff sim signoff/gazlna.toml --schematic`` in ``make datasheet``
       in the same tree, after that run
   * - model
     - the model bench in both runs
   * - layout
     - ``signoff run signoff/lna_core.toml`` in the same ``make signoff``,
       verdict SIGNOFF PASS
   * - trade-off
     - ``make tradeoff`` in the same tree, on the extraction
   * - Touchstone, LEF, symbols
     - ``make views``, ``make layout`` and ``make symbols`` in the same
       tree
   * - safe input, en_cycle, crossings
     - ``make safe-input``, ``make en-cycle`` and ``make crossings`` on the
       same circuit, in the same tree
   * - interstage sweep
     - ``make lm-sweep`` and scripts/lm_sweep.py --corner ss_hot on the
       same circuit, in the same tree
   * - esd
     - ``make esd`` on the third release's circuit (Lg 12.0 nH, Ls 1.1 nH,
       Ld 4 nH, no Cex), not run again

Planted faults show that the sign-off catches slips. F1 returns Ls to vdd
and fails s11 at every corner. F2 writes Lg as 110 nH and fails nf at
every corner. F4 ties the core's hg to en, so the block never leaves high
gain, and fails the step row on the ac bench. F3 draws two Metal4 tracks
0.2 um apart, which the kit's DRC deck and layout/rules.py both catch.

signoff/pending lists what is not met. No row of the specification and no
own row is missed. The kit's DRC deck does not flag the wide-line space
rules, so layout/rules.py stands in for it, and the own row gain_lv_lower
stands in for signoff's statistic on the minimum row gain_lv. Six design
targets are missed: the noise figure at tt (3.09 dB against 3.0 dB), S11
over the coil combinations (-8.19 dB at worst
against -9 dB, with the rows' -8 dB holding), the spread of the input
loop's centre reactance (19.1 ohm against 8 ohm), the gain's tilt across
the band (1.29 dB at ff_cold against 1 dB), abs(delta) from 1 to 10 GHz
(0.960 at most in high gain against 0.9, with the row's limit of 1
holding) and the gap of Re(Zin) between the modes (6.69 ohm at ff_cold
against 5 ohm).

15 Strong input and ESD
=======================

rfin carries the kit's diodevdd_2kv (to vdd) and diodevss_2kv (to vss),
both with their pins in the kit's order VDD PAD VSS. They add about 55 fF
at rfin, which the match absorbs. The diode to vdd protects only through
the pad ring's supply clamp, which the integrator must provide. gazlna
claims no ESD rating of its own. With 100 fF more at rfin for the bond pad
and its wiring, S11 from 2.40 to 2.48 GHz in high gain at tt is -14.7 dB
at worst on the extraction (sp bench, s11_pad_db, in the clean-clone run
of section 14), against -16.4 dB without the pad. The pad's noise figure
is given in section 6.

The diodes do not clamp a strong in-band signal. ``make esd`` (schematic,
tt, high gain, run on the third release, whose input had Lg 12.0 nH and no
Cex; not run again on this circuit, since it takes about 30 minutes)
drives +5 and +10 dBm available at 2.44 GHz for 100 ns and gives the peaks
below over the last 20 ns.

.. list-table::
   :header-rows: 1

   * - available input
     - peak VGS of M1 (V)
     - peak VGD of M1 (V)
     - diode currents, to vdd / to vss (mA)
   * - +5 dBm
     - 2.51
     - 2.52
     - 0.33 / 0.49
   * - +10 dBm
     - 3.89
     - 3.90
     - 0.65 / 9.83

15.1 Safe input
---------------

The kit's parameter file for the thin-oxide MOS (sg13g2_moslv_parm.lib in
the kit's ngspice models) sets VGS_MAX, VGD_MAX, VGB_MAX, VDS_MAX, VDB_MAX
and VSB_MAX of sg13_lv_nmos to 1.6 V. ngspice prints no safe-operating-area
warning for these devices, so ``make safe-input`` measures the peaks from
the waveforms: one tone at 2.44 GHz from 50 ohm into the whole amplifier
with the mixer load, on the extraction, with the level bisected from -40
to +6 dBm available until the safe and the first failing level lie 1 dB
apart, in each mode. Every terminal pair of M1 and of the main, high-gain
and steering units of M2 is held to the limit that the script reads from
that file. The table below gives the run in the working tree on this
circuit, at tt, ff_cold and the slow process at the top of the supply and
the cold end (1.32 V, -20 C), where the gain is highest at the highest
supply. The whole target took 451 s.

.. list-table::
   :header-rows: 1

   * - corner
     - largest safe input, high gain
     - first failure above it
     - largest safe input, low gain
     - first failure above it
   * - tt
     - -22 dBm
     - -21 dBm, VDB of M2's main unit 1.641 V
     - -3 dBm
     - -2 dBm, VGD of M1 1.638 V
   * - ff_cold
     - -25 dBm
     - -24 dBm, VDB of M2's main unit 1.623 V
     - -8 dBm
     - -7 dBm, VDB of M2's main unit 1.611 V
   * - ss, 1.32 V, -20 C
     - -26 dBm
     - -25 dBm, VDB of M2's main unit 1.606 V
     - -6 dBm
     - -5 dBm undecided, VDB of M2's main unit 1.5997 V within the run's
       0.0032 V of uncertainty

In high gain d2, which sits at vdd through Ld and swings above it, sets
the limit: the main and high-gain units have their bulk on vss, so their
VDB is V(d2). Above -26 dBm available the low-gain mode must be selected.
In low gain the block is safe up to -8 dBm at all three corners; at tt the
limit moves to M1's gate-drain pair at -2 dBm. The ESD diodes at rfin do
not limit these swings, and the diode to vdd protects against a discharge
only through the pad ring's supply clamp, which the integrator must
provide. gazlna claims no ESD rating of its own.

16 Views
========

The views of gazlna are listed below with the file that each comes from,
the command that makes it and what it was checked against. Every view is
made by make from the netlists and the layout that are signed off, so no
view is edited by hand except the sources and the symbols.

.. list-table::
   :header-rows: 1
   :widths: 14 26 18 42

   * - view
     - file
     - command
     - checked against
   * - SPICE netlists
     - spice/gazlna.spice, spice/lna_core.spice and the blocks of lna_core
       (written by hand)
     - none
     - LVS of the drawn core, 73 devices and 11 ports
       (``signoff run signoff/lna_core.toml``)
   * - GDS
     - build/gds/lna_core.gds
     - ``make layout``
     - the kit's DRC deck and LVS in ``signoff run signoff/lna_core.toml``,
       and layout/rules.py (``make rules``)
   * - extracted netlists
     - build/extracted/lna_core.spice (finger by finger),
       lna_core_pcells.spice (one device a PCell, signed off) and
       lna_core_merged.spice
     - ``make extract``
     - signoff's match of the extraction to the schematic, the finger sums
       of layout/merge_fingers.py and the 2 fF limit of layout/coupling.py
   * - LEF abstract
     - build/lef/lna_core.lef
     - ``make layout`` (layout/lef.py)
     - signoff's lef check in ``signoff run signoff/lna_core.toml``: size,
       each pin on its own net's metal, every metal shape under a PIN or an
       OBS
   * - xschem symbols
     - xschem/gazlna.sym and xschem/lna_core.sym, with the bench-only
       mixer_fixture.sym and iref_mirror.sym and the schematics
       xschem/gazlna_bench.sch and xschem/lna_core_ports.sch
     - ``make symbols``
     - tests/test_symbols.py: each netlisted instance against the
       ``.subckt`` ports, a symbol with rfin and rfout swapped that must
       fail, and an operating point of the netlisted bench at tt
   * - Touchstone
     - build/views/gazlna_high_CORNER.s2p and gazlna_low_CORNER.s2p for tt,
       ss_cold, ss_hot and ff_cold
     - ``make views``
     - tests/test_views.py: the noise figure at 50 ohm from each file's
       noise parameters within 0.01 dB of the ac bench's noise figure of
       gazlna alone (nf_block_db, the mixer fixture's share of F - 1 left
       out) at the same corner and mode
   * - model
     - gazlna/model.py and gazlna/model_bench.py
     - the model bench of ``signoff run signoff/gazlna.toml``
     - the whole amplifier on the same netlist, rows model_nf and
       model_nf_low

16.1 LEF abstract
-----------------

layout/lef.py writes the abstract from the drawn GDS on every
``make layout``. It is a CLASS BLOCK of 430.360 um by 121.000 um with
SYMMETRY X Y, so it may be mirrored but not turned. Each pin takes the
metal under its label on the label's layer, with the direction and use of
the core's pin table in section 2. lg, ls, d1, s2, d2 and rfout are on
TopMetal1 and iref, en, hg, vdd and vss on Metal4. On every layer that the
core draws on, one obstruction covers the layer's extent less each pin and
its least spacing, so a router can land on a pin. TopMetal2 is obstructed
over the whole block, because a wire routed there would couple into the RF
nodes below. The generator stops without writing a LEF when a port has no
label or a label has no metal under it. signoff's lef check passed on this
abstract in the run of section 14.

16.2 xschem symbols
-------------------

The symbols are of type primitive, so xschem writes an instance line of
the hand-written subcircuit and does not look for a schematic of it. Their
pins are numbered in the order of the ``.subckt`` lines (sim_pinnumber,
which xschem 3.4.7 follows for @pinlist whatever the order of the pin
boxes), with inputs on the left, rfout on the right, vdd at the top and
vss at the bottom. xschem/gazlna_bench.sch places gazlna between its 50 ohm
source and the mixer fixture, with the reference mirror and the supplies
of the ac bench, and its code block includes the kit's tt libraries, so
the netlisted deck runs in ngspice with the kit's .spiceinit in its
folder. ``make symbols`` netlists both schematics into build/views/xschem/
and fails on any line of xschem's log beyond its start-up messages, because
xschem exits with 10 on an open pin as on a plain warning.

16.3 Touchstone files
---------------------

``make views`` simulates benches/views.sp on the extraction at the four
corners and writes eight two-port files with scikit-rf, one for each mode
and corner. Each holds the S-parameters of gazlna alone from 0.1 to 10 GHz
in 10 MHz steps, port 1 on rfin and port 2 on rfout held at vdd/2, both
50 ohm, with no mixer fixture. Below them is a noise block from 2.3 to
2.6 GHz in 10 MHz steps (NFmin, Gamma_opt and Rn over 50 ohm), made from
ngspice's noise correlation of the block at the corner's own temperature
and referred to a source at 290 K. The files are generated and are not
kept in the repository.

.. include:: datasheet_views.rst

The noise figure at 50 ohm from the files lies 0.004 to 0.008 dB below
the ac bench's nf in high gain and 0.038 to 0.057 dB below in low gain,
because the ac bench carries the mixer fixture's switches on rfout and the
views do not. The switches' noise counts for more in low gain, where the
block's own gain is lower. With the fixture's share of F - 1 left out
(nf_block_db and nf_block_low_db of the ac bench) the bench and the files
agree within 0.0001 dB at every corner in both modes (doc/design_notes.rst,
1.43).

