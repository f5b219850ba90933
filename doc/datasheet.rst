================
gazlna datasheet
================

2.44 GHz low-noise amplifier for IEEE 802.15.4 receivers, IHP SG13G2

1 Description
=============

gazlna is a low-noise amplifier hard block for the 2.40 to 2.48 GHz band
of an IEEE 802.15.4 receiver. It is an inductively degenerated cascode of
thin-oxide NMOS (sg13_lv_nmos with rfmode = 1) that draws 1.98 mA from
1.2 V (extracted, section 9) and drives the sources of a passive mixer's
four switches through a coupling capacitor. A series inductor Lm between
the drain of the input device and the source of the cascode forms a pi
with two cap_cmim capacitors and resonates just above the band, so the
cascode adds little noise. The bias is a replica of the input device and
the cascode at 1/16, fed by a reference mirror and held off by the enable
pin, which is made of transistors.

The gain has two modes, selected by the pin hg. The cascode M2 is split
into eleven equal units that share its source s2. The main unit always
drives the tank. Five high-gain units drive the tank in high gain, and
five steering units, whose drains are on vdd, take their place in low
gain. The width that conducts at s2, the current of M1 and the input
match therefore stay nearly the same in both modes, while the share of the
signal current that reaches the tank falls to that of the main unit. The
step is 13.0 to 13.9 dB on the extraction (section 10).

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
     - RF input from a 50 ohm source, AC coupled inside the block (DC 0 V)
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
       (13.0 to 13.9 dB less on the extraction). hg has no pull-up or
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
     - 4.96, 1.75, 7, 4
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

Two definitions of gain are used. The ac, tran, mode and en_cycle benches
give the voltage gain from rfin to rfout, v(rfout)/v(rfin). The
compression bench gives v(rfout) over the available source voltage, half
the EMF, so it reads lower where Re(Zin) is below 50 ohm. In low gain at
tt on the extraction, where Re(Zin) is 37.3 ohm, the ac bench gives
8.92 dB and the compression bench 7.55 dB at -30 dBm.

.. include:: datasheet_results.rst

5 Frequency response
====================

S11 and S21 from 0.1 to 10 GHz in high gain are shown below on the
extraction at the four corners. S11 is the reflection at rfin with port 2
open, so the mixer is the only load (Gamma_in = S11 + S12 S21 / (1 - S22)).
S21 is taken with port 2 at 50 ohm and vdd/2. The low-gain S11, K and
abs(delta) are given in the tables of section 4.

.. image:: plots/s_parameters.png

Noise figure and gain from 2.3 to 2.6 GHz in high gain are shown below at
each corner, from the whole amplifier's ac and noise runs and from the
model.

.. image:: plots/nf_gain.png

6 Noise
=======

The noise factor (F - 1) splits by contributor as below on the schematic,
in both modes. The extraction renames its devices, so its noise cannot be
grouped yet. At tt 0.55 of the 0.87 of F - 1 in high gain and 6.06 of the
7.77 in low gain fall under other in the sign-off run. The design budget at
tt was 0.27 for the match, 0.05 for the gate resistance, 0.40 for M1, 0.12
for the cascode, 0.15 for the load and 0.03 for the bias, 1.02 in all
(3.05 dB).

.. include:: datasheet_noise.rst

In high gain the gain-step switches add 0.044 of F - 1 at tt and 0.074 at
ss_hot on the schematic, 0.11 and 0.16 dB of noise figure. With the step in
place the high-gain noise figure on the extraction is 2.73 dB at tt and
3.33 dB at ss_hot, against 2.46 and 2.97 dB for the same view of the
circuit before the step. In low gain the main unit's partition noise
(under cascode) and the load dominate. Section 10.2 gives the reason.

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

On the extraction the bench gives an IIP3 of +0.54 dBm in high gain and
-4.47 dBm in low gain at tt, and the model -1.52 dBm in high gain. On the
schematic the bench gives -1.57 and -5.06 dBm, and the model -0.75 dBm. The
model takes gm and gm3 of M1 from a DC sweep at its bias and leaves out
the feedback of Ls, the terms above the third order and the output
conductance. The bench's IM3 slope is 3.56 on the extraction, which shows
a term above the third order at -27 dBm.

The compression bench steps one tone from -30 to -5 dBm in 2.5 dB levels
in both modes. The plot below shows the gain and the least VDS of M1 at
each level on the extraction, and section 10.5 gives the figures.

.. image:: plots/compression.png

8 Stability
===========

Rollett K and abs(delta) from 0.1 to 10 GHz in high gain are shown below
on the extraction. K is at least 6.36 and abs(delta) at most 0.987 at
every corner in high gain, and K is at least 46.0 and abs(delta) at most
0.987 in low gain, so the amplifier is unconditionally stable over that
range in both modes.

.. image:: plots/stability.png

9 Supply current and enable
===========================

The figures below are from the extracted sign-off run of section 14 (ac
and tran benches, row idd_spread), with the schematic's spread from the
schematic run. At tt the block draws 1.98 mA (2.38 mW), of which 173 uA is
bias, and the supply power in low gain is the same within 0.05 %. Over 30
mismatch samples at tt the supply current spreads by 4.5 % (sigma over the
mean) on the extraction and 3.3 % on the schematic. After en
rises the supply current and vb2 settle within 0.42 us at tt in both modes
and within 0.41 to 0.49 us at the other corners. With en low the block
draws at most 0.015 uA with iref at the reference's supply, with hg driven
or held at vdd/2 through 1 Gohm.

10 Gain step
============

10.1 Step and match
-------------------

The table below gives the step, high-gain less low-gain gain from the ac
bench, and Re(Zin) at 2.44 GHz in both modes.

.. list-table::
   :header-rows: 1

   * - corner
     - step, extracted (dB)
     - step, schematic (dB)
     - Re(Zin) high / low, extracted (ohm)
     - Re(Zin) high / low, schematic (ohm)
   * - tt
     - 13.09
     - 15.06
     - 45.3 / 37.3
     - 45.8 / 38.0
   * - ss_cold
     - 13.91
     - 15.17
     - 45.4 / 40.7
     - 47.4 / 41.6
   * - ss_hot
     - 13.61
     - 14.92
     - 42.0 / 38.4
     - 45.5 / 40.4
   * - ff_cold
     - 12.97
     - 15.19
     - 46.1 / 35.7
     - 44.1 / 35.6

The extraction loses 1.2 to 2.2 dB of step against the schematic. Most of
it passes through 127.5 fF of wiring between d2 and s2, which bypasses the
steering units (doc/design_notes.rst, section 1.26). The load at s2 differs
between the modes, so Re(Zin) is 3.6 to 10.4 ohm lower in low gain on the
extraction, and S11 in
low gain is -13.7 to -18.6 dB on the extraction, against -16.8 to -21.3 dB
in high gain.

10.2 Noise in low gain
----------------------

In high gain the high impedance at s2 hides the noise of the cascode. In
low gain the main and steering units share M1's signal current, and their
partition noise reaches the tank. On the schematic at tt the cascode group
(mostly the main unit) gives 4.63 of F - 1 in low gain, the steering units
0.30 and the load 3.71, against 0.20, 0.002 and 0.10 in high gain. The
low-gain noise figure is 8.28 to 10.74 dB on the extraction and 8.97 to
11.46 dB on the schematic, whose larger step raises it. A larger step
raises it further, because the main unit's share of the width falls.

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
     - 0.015
     - 0.017
     - 0.024
     - 0.010
   * - largest move of vb2 (%)
     - 7.6
     - 7.0
     - 7.0
     - 8.2
   * - largest move of s2 (%)
     - 23.8
     - 27.6
     - 23.7
     - 23.6
   * - supply-current overshoot (%)
     - 22.7
     - 19.7
     - 17.3
     - 29.5

The pull-downs of lna_step are weak (about 10 uA), so the outgoing group
keeps conducting until the incoming one takes over (doc/design_notes.rst,
section 1.21). s2 still moves by 24 to 28 % at an edge, while the gain
settles within 25 ns.

10.4 hg while en is low
-----------------------

With en low the NAND of lna_step holds vbh and vbl at vss, whatever hg
does. The tran bench holds hg at vdd/2 through 1 Gohm with en low, and the
block draws 0.0003 to 0.015 uA (row off_hg_mid). The en_cycle bench
(``make en-cycle``, outside CI) starts in high gain, takes en low at
50 ns, takes hg low at 150 ns and en high again at 250 ns. On the
extraction the block wakes in low gain. The step from before en fell to
after en rose is 13.8 dB at tt and 14.5 dB at ss_hot, and at tt the final
low gain is the same as after an hg edge with en high in the mode bench
(7.49 dB with the settings of both benches, which read both modes about
0.7 dB low). The gain settles within 0.5 dB 0.17 us after en rises at tt
and 0.15 us at ss_hot. Between 150 and 195 ns after en fell, the block
draws 0.19 uA at tt and 0.22 uA at ss_hot.

10.5 Compression
----------------

The low-gain mode cuts the swing that reaches the mixer and the baseband.
It does not protect the amplifier's own input, because steering leaves M1
and d1 as they are. The input 1 dB compression point on the extraction is
given below, with the gain drop at -20 dBm and the tables of section 4.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - input 1 dB point, high gain (dBm)
     - -14.9
     - -16.0
     - -15.2
     - -14.8
   * - input 1 dB point, low gain (dBm)
     - -13.7
     - -15.5
     - -14.5
     - -13.0
   * - gain drop at -20 dBm, high / low gain (dB)
     - 0.13 / 0.12
     - 0.19 / 0.17
     - 0.17 / 0.15
     - 0.12 / 0.13
   * - peak swing at rfout at -20 dBm, low gain (V)
     - 0.075
     - 0.069
     - 0.065
     - 0.080

The IIP3 in low gain is -4.47 dBm at tt against +0.54 dBm in high gain
(section 7).

11 Interstage inductor
======================

The table below compares the chosen pi with the ablation (Lm shorted, Lg
and Ls matched again) and with a plain cascode (no Lm, Cd1 or Cs2), from
``make lm-sweep`` on the schematic with the estimated wire loads and the
cascode of eleven units, in high gain.

.. list-table::
   :header-rows: 1

   * - circuit
     - NF at tt (dB)
     - gain at tt (dB)
     - NF at ss_hot (dB)
     - gain at ss_hot (dB)
   * - chosen pi, Lm = 7 nH
     - 2.779
     - 20.08
     - 3.386
     - 19.43
   * - ablation, Lm shorted
     - 4.213
     - 18.60
     - 5.473
     - 17.16
   * - plain cascode
     - 2.689
     - 20.10
     - 3.310
     - 19.46

Against the ablation the resonant Lm gains 1.43 dB of noise figure and
1.5 dB of gain at tt (2.09 dB and 2.3 dB at ss_hot). Against the plain
cascode it costs 0.09 dB of noise figure at tt and 0.08 dB at ss_hot,
because the loss of a Q = 10 coil in the signal path nearly cancels the
cascode noise that the resonance removes, and the pi with Cs2 also sets
the step.

12 Layout
=========

The drawn core is 418.0 um by 134.9 um (56385 um2) without the coils. It
is clean in the kit's DRC deck and matches its schematic in LVS
(``signoff run signoff/lna_core.toml``). M1 and M2 lie in two rows with
their replica fingers spread among their units and dummies at the ends.
M2's row holds the eleven units in the order H S H S S M H H S S H (H
high-gain, S steering, M main), so that the centroid of every group lies
on the main unit.

.. image:: ../layout/lna_core.png

13 Model
========

gazlna/model.py cascades the input, cascode and tank blocks as noisy
two-ports in scikit-rf. Each block's S-parameters and noise correlation
come from its own ``.sp`` run at the same corner, cut from the same
netlist as the whole amplifier, so the model and the transistors are
compared on one view. In high gain its noise figure agrees with the whole
amplifier's within 0.005 dB from 2.3 to 2.6 GHz at every corner on the
extraction, against the 0.5 dB of the row model_nf. It gives IIP3 from a
DC sweep of M1 and the voltage gain of the input match, and it draws the
two-tone curves of section 7. The model does not cascade the low-gain mode.
doc/design_notes.rst (section 7) gives its equations and what each leaves
out.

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
     - ``signoff run signoff/gazlna.toml`` in ``.ci/run`` on a clean clone
       of commit 20fe3a5, verdict SIGNOFF PASS
   * - schematic
     - ``signoff sim signoff/gazlna.toml --schematic`` in ``make datasheet``
       in the same clone, after that run
   * - model
     - the model bench in both runs
   * - layout
     - ``signoff run signoff/lna_core.toml`` in the same ``.ci/run``,
       verdict SIGNOFF PASS
   * - en_cycle
     - ``make en-cycle`` on the extraction of the same circuit, in the
       working tree

Planted faults show that the sign-off catches slips. F1 returns Ls to vdd
and fails s11 at every corner. F2 writes Lg as 49.6 nH and fails nf at
every corner, while the model's noise figure follows the transistors'. F4
ties the core's hg to en, so the block never leaves high gain, and fails
the step row on the ac bench. F3 draws two Metal4 tracks 0.2 um apart,
which the kit's DRC deck and layout/rules.py both catch.

signoff/pending lists what is not met. No row of the specification and no
own row is missed. The kit's DRC deck does not flag the wide-line space
rules, so layout/rules.py stands in for it. Four design targets are
missed: abs(delta) from 1 to 10 GHz (0.930 to 0.937 against 0.9, with the
row's limit of 1 holding), vb2's source margin in the worst of 30 samples
at ss_cold (38.8 mV against 50 mV), the step (12.97 to 13.91 dB against
15 to 17 dB) and the low-gain noise figure at ss_hot (10.74 dB against
10 dB).
