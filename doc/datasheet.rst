================
gazlna datasheet
================

2.44 GHz low-noise amplifier for IEEE 802.15.4 receivers, IHP SG13G2

The tables and plots of sections 4 to 9 below still show the circuit before
the gain step. The README's results table gives both gain modes at every
corner from the sign-off run.

1 Description
=============

gazlna is a low-noise amplifier hard block for the 2.40 to 2.48 GHz band
of an IEEE 802.15.4 receiver. It is an inductively degenerated cascode of
thin-oxide NMOS (sg13_lv_nmos with rfmode = 1) that draws 1.96 mA from
1.2 V (extracted, section 9) and drives the sources of a passive mixer's four switches through a
coupling capacitor. A series inductor Lm between the drain of the input
device and the source of the cascode forms a pi with two cap_cmim
capacitors and resonates just above the band, so the cascode adds little
noise. The bias is a replica of the input device and the cascode at 1/16,
fed by a reference mirror and held off by the enable pin, which is made of
transistors.

The four coils are lumped models with Q = 10 at 2.44 GHz and lie outside
the drawn core (lna_core). Every other part is a device of the kit:
sg13_lv_nmos and sg13_lv_pmos, rppd resistors and cap_cmim capacitors.

The signal path is shown below.

::

                 lna_input                  lna_cascode           lna_tank
          Lg      Cin              Lm                       vdd --+-------+------+
 rfin --(coil)-lg--||--g1--+  d1--(coil)--s2--+                  Ld     Rdeq    Ct
                           |   |           |   |                  |       |      |
                    M1 gate|  Cd1         Cs2  M2 source    d2 ---+-------+------+--||-- rfout
           vb1 --Rb--------+   |           |   M2 gate = vb2 --||-- vss           Cc   (mixer)
                    M1 source = ls         |                   Cbyp
                    ls --(coil Ls)-- vss  vss
 iref, en --> lna_bias (replica of M1 and M2, enable) --> vb1, vb2

2 Pins
======

The block has the pins of gazlna below. The drawn core adds the five coil
terminals lg, ls, d1, s2 and d2 on TopMetal1, and rfout, at its lower and
right edges, with iref, en, vdd and vss in Metal4 on its left edge.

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
     - reference current of 10 uA sourced into the pin; the pin rises to
       the reference's supply when en is low
   * - en
     - input
     - enable, CMOS level: vdd turns the block on, vss turns it off
   * - hg
     - input
     - gain select, CMOS level: vdd for high gain, vss for low gain (about
       13 to 14 dB less on the extraction). hg must be driven while en is
       high, because a mid-level hg half-opens both transmission gates.
       While en is low hg is ignored: the NAND of lna_step holds both
       groups at vss, a floating or mid-level hg draws no current (under
       0.02 uA over the corners), and a change of hg takes effect when en
       rises.
   * - vdd
     - supply
     - 1.08 to 1.32 V
   * - vss
     - ground
     - substrate and ground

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
pin has the compliance of a real reference. The corners are tt (1.2 V,
27 C), ss_cold (1.08 V, -20 C), ss_hot (1.08 V, 85 C) and ff_cold (1.32 V,
-20 C). The slow corners take the low rppd and high cap_cmim corners and
ff_cold the opposite.

4 Electrical characteristics
============================

Every row is judged at every corner that it names, with 30 fixed-seed
mismatch samples where the row says so. The extracted figures come from
``signoff run signoff/gazlna.toml``, which simulates lna_core from its
extraction (build/extracted/lna_core_merged.spice) and the coils from
their SPICE model. The schematic figures come from ``signoff sim
signoff/gazlna.toml --schematic`` in ``make datasheet``, with no wire
loads. The model figures are printed by the model bench in each of those
runs. The tables are written by scripts/datasheet.py from those runs'
values, and section 13 names the runs behind them.

.. include:: datasheet_results.rst

5 Frequency response
====================

S11 and S21 from 0.1 to 10 GHz are shown below on the extraction at the
four corners. S11 is the reflection at rfin with port 2 open, so the mixer
is the only load (Gamma_in = S11 + S12 S21 / (1 - S22)). S21 is taken with
port 2 at 50 ohm and vdd/2.

.. image:: plots/s_parameters.png

Noise figure and gain from 2.3 to 2.6 GHz are shown below at each corner,
from the whole amplifier's ac and noise runs and from the model.

.. image:: plots/nf_gain.png

6 Noise
=======

The noise factor (F - 1) splits by contributor as below on the schematic.
The extraction renames its devices, so its noise cannot be grouped. The
design budget at tt was 0.27 for the match, 0.05 for the gate resistance,
0.40 for M1, 0.12 for the cascode, 0.15 for the load and 0.03 for the
bias, 1.02 in all (3.05 dB).

.. include:: datasheet_noise.rst

The extraction gives 0.2 dB less noise figure than the schematic, mostly
because each extracted finger is a one-finger RF device with less gate
resistance. With one device a PCell (``layout/merge_fingers.py
--as-pcells``, ac bench on the final layout) the extraction gives 2.46 dB
at tt and 2.97 dB at ss_hot, so both views meet every noise row.

7 Linearity
===========

The iip3 bench drives two tones at 2.44 and 2.45 GHz of -35 and -27 dBm
available each, and takes the intercept from the lower level. The plot
below shows the model's fundamental and IM3 at rfout against the level of
each tone at tt, with the bench's points on the extraction.

.. image:: plots/two_tone.png

On the extraction the bench gives -2.22 dBm and the model -1.43 dBm, and
on the schematic -0.80 and -0.85 dBm. The model takes gm and gm3 of M1
from a DC sweep at its bias and leaves out the feedback of Ls, the terms
above the third order and the output conductance. The bench's IM3 slope is
3.22 on the extraction.

8 Stability
===========

Rollett K and abs(delta) from 0.1 to 10 GHz are shown below on the
extraction. K is at least 5.26 and abs(delta) at most 0.987 at every
corner, so the amplifier is unconditionally stable over that range.

.. image:: plots/stability.png

9 Supply current and enable
===========================

The figures below are from the extracted sign-off run of section 13 (ac and
tran benches, row idd_spread), with the schematic's spread from the
schematic run. At tt the block draws 1.96 mA (2.35 mW), of which 151 uA is
bias. Over 30 mismatch samples at tt the supply current spreads by 3.6 %
(sigma over the mean) on the extraction and 2.9 % on the schematic. After
en rises the supply current and vb2 settle within 0.40 us at tt and within
0.39 to 0.41 us at the other corners, and with en low the block draws
less than 0.01 uA with iref at 1.2 V.

10 Interstage inductor
======================

The table below compares the chosen pi with the ablation (Lm shorted, Lg
and Ls matched again) and with a plain cascode (no Lm, Cd1 or Cs2), from
``make lm-sweep`` on the schematic with the estimated wire loads, before
Rdeq was cut to 540 ohm.

.. list-table::
   :header-rows: 1

   * - circuit
     - gain (dB)
     - NF at tt (dB)
     - NF at ss_hot (dB)
   * - chosen pi, Lm = 7 nH
     - 21.45
     - 2.452
     - 2.955
   * - ablation, Lm shorted
     - 19.84
     - 3.189
     - 4.023
   * - plain cascode
     - 21.61
     - 2.412
     - 2.928

Against the ablation the resonant Lm gains 0.74 dB of noise figure and
1.6 dB of gain at tt (1.07 dB and 2.8 dB at ss_hot). Against the plain
cascode it costs 0.04 dB of noise figure at tt and 0.03 dB at ss_hot,
because the loss of a Q = 10 coil in the signal path nearly cancels the
cascode noise that the resonance removes.

11 Layout
=========

The drawn core is 379.5 um by 106.4 um (40367 um2) without the coils. It
is clean in the kit's DRC deck and matches its schematic in LVS
(``signoff run signoff/lna_core.toml``). M1 and M2 lie in two rows with
their replica fingers spread among their units and dummies at the ends.

.. image:: ../layout/lna_core.png

12 Model
========

gazlna/model.py cascades the input, cascode and tank blocks as noisy
two-ports in scikit-rf. Each block's S-parameters and noise correlation
come from its own ``.sp`` run at the same corner, cut from the same
netlist as the whole amplifier, so the model and the transistors are
compared on one view. Its noise figure agrees with the whole amplifier's
within 0.001 dB at every corner, against the 0.5 dB of the row model_nf.
It gives IIP3 from a DC sweep of M1 and the voltage gain of the input
match, and it draws the two-tone curves of section 7, which would take
about 21 minutes of transients. doc/design_notes.rst (section 7) gives its
equations and what each leaves out.

The IP has no logic. The enable inverter and gates are transistors inside
lna_bias, so there is no SystemVerilog, no logic flow and no logic fault.

13 Verification
===============

The figures of this datasheet come from the runs below.

.. list-table::
   :header-rows: 1

   * - view
     - run
   * - extracted
     - ``signoff run signoff/gazlna.toml`` in ``.ci/run`` on a clean clone
       of commit 27fe147, verdict SIGNOFF PASS
   * - schematic
     - ``signoff sim signoff/gazlna.toml --schematic`` in ``make datasheet``
       in the same clone, after that run
   * - model
     - the model bench in both runs
   * - layout
     - ``signoff run signoff/lna_core.toml`` in the same ``.ci/run``,
       verdict SIGNOFF PASS

Planted faults show that the sign-off catches slips. F1 returns Ls to vdd
and fails s11 at every corner (-2.57 to -1.96 dB). F2 writes Lg as 49.6 nH
and fails nf at every corner (15.0 to 17.7 dB), while the model's noise
figure follows the transistors'. F3 draws two Metal4 tracks 0.2 um apart,
which the kit's DRC deck and layout/rules.py both catch.

signoff/pending lists what is not met. No row of the specification is
missed. The kit's DRC deck does not flag the wide-line space rules, so
layout/rules.py stands in for it. abs(delta) from 1 to 10 GHz misses its
design target of 0.9 (0.962 to 0.967, against the row's limit of 1), and
vb2's current source is 45 mV above its saturation voltage in the worst
of 30 samples at ss_cold, against a target of 50 mV.
