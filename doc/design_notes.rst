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

1.7 Tank detuned by the wider M2
--------------------------------

M2 was widened to 512 um so that its VGS at ss_cold (0.561 V) leaves vb2's
current source in saturation. Its drain capacitance pulled the d2 tank
below the band, and the gain fell to 18.1 dB at tt and 14.8 dB at ss_hot
with the old pi. Ct was cut from 0.80 to 0.60 pF (20 um by 20 um).

1.8 Start-up overshoot of the replica feed
------------------------------------------

With the replica fed by 113 uA, its top node rose to about 1 V while vb2
was still low and the replica cascode off, so Cin was overcharged through
Rb. The supply current overshot to 2.1 times its final value and the
wake-up took 0.534 us at ss_cold. A clamp (xmst, drain and gate at the
replica top, source at vb2) now passes the feed current into Cbyp until vb2
rises, and is reverse biased afterwards. Wake-up is 0.375 us at ss_cold on
the schematic.

1.9 Unequal mirror fingers
--------------------------

A 4 um by 4 um mirror output beside an 8 um by 4 um diode gave 4.33 uA
instead of 5 uA at ss_cold, so vb2 fell by 60 mV and VDS of M1 to 0.267 V.
The reference diode and both outputs are now made of identical 4 um by
4 um fingers.

1.10 Bias current at ff_cold
----------------------------

The mirror outputs sit at a higher VDS than their diodes, so the bias drew
167.7 uA of the 170 uA budget at ff_cold. The vb2 diode branch was halved
to 5 uA, which gives 161 uA at ff_cold and 151 uA at tt.

1.11 Second operating point in the ac deck
------------------------------------------

The ac deck takes d(vb2)/d(vdd) from a second operating point. The vectors
of the first point are gone once the second opens a new plot, and the
resulting ngspice error voided the run. The first values are now kept in
control variables.

1.12 Finger-by-finger transients too slow
-----------------------------------------

Magic writes each of the 271 drawn fingers as its own device. A 0.15 us
transient of the whole amplifier took 326 s on that netlist against 30 s on
the schematic (tt, one thread, final layout). At 0.75 us the tran bench
would take about 27 minutes a corner. Parallel fingers on the same nets are
now merged into one device with m (section 4), which gives the same
figures and takes 18 s for the same transient.

1.13 Inner probes not renamed on a nested cell
----------------------------------------------

signoff renames probes such as ``v(xcore.xbias.nr1)`` to the extracted
net ``xcore.xbias_nr1`` where the listed cell is placed in the deck itself,
but not where it sits inside another subcircuit (``xdut.xcore``), so the
ac deck failed on the extraction. The replica's VDS and the saturation
voltages, which need the bias block's inner nets and device probes, moved
to benches/headroom.sp, which runs on the schematic only (``make
headroom``). The ac deck probes only nets of lna_core's own level.

1.14 Negative output conductance near 10 GHz on the extraction
--------------------------------------------------------------

The first sign-off run on the extracted core gave K = -16.6 at ff_cold at
9.7 GHz, with abs(S22) of 1.001 from 8.6 to 10 GHz. The extraction adds
170 fF between d2 and s2, most of it between the interleaved source and
drain strips of M2's 128 fingers. A common-gate device with a capacitance
Cds from drain to source and Cs from source to ground shows a drain
conductance of -w^2 Cs Cds gm / (gm^2 + w^2 (Cs + Cds)^2), about -3 mS
here, while the d2 node at 10 GHz is nearly a pure capacitance. Rdeq was
cut from 850 to about 540 ohm (rppd l = 8 um). K at ff_cold is now 5.26 and
abs(S22) at most 0.995, for 0.95 dB less gain. Rdeq of l = 10 um left
abs(S22) at 0.998 and was not kept.

1.15 Kit deck silent on the wide-line space
-------------------------------------------

F3 first set the channel tracks 0.22 um apart, below the 0.24 um that
0.5 um wide lines need. The kit's deck, as signoff runs it, found nothing.
Two 0.5 um lines on Metal2 and Metal4, 0.22 and 0.20 um apart over 20 um,
gave no Mn.e item either, only Mn.b at 0.20 um. The deck checks each metal
against its own wide part with a separation check that takes the
coinciding edges as a shield. layout/rules.py turns the shielding off. F3
now draws the tracks 0.2 um apart, which the deck flags as M4.b and the
rule script as M4.e. The gap stands in signoff/pending as a tool row.

1.16 Layout script
------------------

The following faults were met while writing layout/lna_core.py.

- KLayout takes the format from the file suffix, so it refused to write
  ``x.gds.part``. The file is written as ``x.part.gds`` and renamed.
- The bias placement loop pushed a device back onto the same stub clash.
  It now steps right by 0.5 um until every leg is clear.
- When Cd1 and Cs2 shrank to 17 and 20 um, the vss via stack missed Cd1's
  bottom plate by 25 nm, which gave an LVS mismatch and an M5.b notch.
  Each plate is now placed by its top edge.
- Small landing pads broke M3.d and M2.d (least area) and were enlarged.
  A Via2 array on an rppd pad ran past its Metal3 stub (M3.c1); one via
  is now centred on the pad.
- xmpr (21 fingers of L = 2 um) drew a 53 um column and made the core
  144 um tall. Bias devices taller than 16 um are split into parallel
  PCells, which LVS merges again.
- A Metal5 strap lay 0.05 um from a cap_cmim plate in one build, which
  layout/rules.py reported as M5.e. It was mended in the next build.

1.17 Bench windows
------------------

The iip3 deck drove 5.623 and 14.13 mV of EMF, which is -41 and -33 dBm
available, while its comment said -35 and -27 dBm. The IIP3 was right,
because the code works from the EMF, but the swings quoted for R11 were
9 dB low. The deck now drives 11.25 and 28.25 mV. On the first bias the
supply current still crept up after 0.6 us, so a short tran window read
the power 0.4 % low. post_tran now fails when the supply current or vb2
settles inside the window.

1.18 Interstage bench blind to a shrunk Lm
------------------------------------------

With Lm written as 0.7 nH in place of 7 nH, the pi resonates near 9.9 GHz,
outside the bench's sweep of 1 to 5 GHz, so the interstage row had no
figure at any corner (``signoff sim`` of interstage on a copy with the
slip). A row without a figure fails the sign-off, but it gives no figure
to read and a planted fault of that kind counts as a crash. The sweep now
runs from 1 to 20 GHz in the same 5 MHz steps. The clean circuit gives the
same resonance as before (2.682, 2.606 and 2.766 GHz at tt, ss_hot and
ff_cold), and the 0.7 nH slip gives 9.889 GHz at tt, which the row misses.

1.19 Model blind to slips in the top
------------------------------------

The first model bench wired Lg, Ls, Lm and Ld into its block decks itself
and took only the operating point from the whole amplifier. With Ls
returned to vdd (F1) the transistors read 26.6 dB of noise figure at tt and
the model 4.53 dB, so a slip in spice/gazlna.spice reached only one side of
the comparison. gazlna/cut.py now cuts gazlna itself, coils included, so
the block decks take every coil and node from the same file as the whole
amplifier. Under F1 the model then gives 26.68 dB against 26.61 dB at tt.

1.20 Group gates behind a weak transmission gate
------------------------------------------------

The first lna_step passed vb2 to the gates of the high-gain units through
an NMOS of 20 um and a PMOS of 40 um. With vb2 near 0.91 V the NMOS is
near threshold and the PMOS has about 100 ohm, so the five high-gain units
had no AC ground at their gates. A copy of the ac bench with a low-gain
pass, run on the schematic at tt, gave 17.72 dB and NF = 3.34 dB in high
gain against 19.88 dB and 2.55 dB with vbh tied to vb2 in the same deck,
and a step of only 13.3 dB. An ideal resistor in place of the gate cost
0.02 dB of noise figure at 5 ohm, 0.11 dB at 20 ohm and 0.27 dB at 50 ohm.
The PMOS halves were widened to 300 um (NF = 2.65 dB). 800 um gave
2.60 dB, but its gate charge moved vb2 further at an hg edge.

1.21 Cascode starved at an hg edge
----------------------------------

With 2 um pull-downs on the group gates, the outgoing group turned off
within a few nanoseconds while the incoming group was still charging from
Cbyp, so M1's current had only the main unit to flow through. In a
transient of the same deck without a tone (hg falling at 50 ns, 3 pF Cbyp,
800 um PMOS halves) s2 fell to 0.02 V and vb2 to 0.39 V, 57 % below its
value. The pull-downs are now 0.5 um by 4 um (about 10 uA), so the
outgoing group hands its current over, and Cbyp was raised to 6.5 pF, ten
times a group's gate charge. vb2 then moves by 7.4 % and 8.6 % at the two
edges in the same transient.

1.22 Wake-up with the larger Cbyp
---------------------------------

With Cbyp at 6.5 pF and the 20 uA vb2 branch on its 20 kohm level shift,
the tran bench found the supply current and vb2 settling at 0.609 us, inside
its window (``signoff sim`` of the tran bench on the schematic at tt). The
branch now carries 40 uA through 10 kohm, the same shift with half the
time constant, and the bench gives wake_us = 0.42 at tt. The bias current
rose from 151 to 173 uA, within the 200 uA allowed for the gain step.

1.23 Pi moved by the off units
------------------------------

Eleven units of M2 on s2 against eight before add the source capacitance
of the five off units to the pi. With Cs2 unchanged at 0.60 pF the step
was 14.9 dB and the high-gain gain 20.35 dB. With the first gates
(section 1.20) Cs2 sides of 8 to 40 um were swept in the same deck: more
Cs2 raises the gain and the step but lowers Re(Zin), to 29 ohm at 40 um,
and the high-gain noise figure rises from 32 um on. With the final gates,
sides of 20, 24 and 28 um gave steps of 14.86, 15.05 and 15.29 dB and
Re(Zin) of 48.1, 45.3 and 41.6 ohm. Cs2 = 24 um (0.87 pF) gives a step of
15.06 dB at tt (14.96 dB at ss_hot) and the interstage resonance at
2.63 GHz, on the schematic. ``make lm-sweep`` was run again on the new
cascode (section 3).

1.24 Transient benches in both modes
------------------------------------

Each transient bench now runs both modes, so its time per mode had to
fall. The tran deck starts its tone at 0.55 us, after the wake-up, and
runs with ``trtol=2`` and the step left to the truncation error in place
of a fixed 10 ps step, which takes a third of the time and moves the
high-gain gain from 20.66 to 20.63 dB on the schematic at tt. The
compression and mode decks run with ``reltol=1e-3``, which gives the same
gain at -20 dBm as 1e-4 within 0.001 dB. With its 20 ps step the mode
bench reads the gain about 0.7 dB low in both modes. Its settle time is
taken against the run's own final gain, so the offset does not enter it.
Above -20 dBm the gain of the compression bench still creeps by a few
tenths of a dB within its window, from the current that M1 rectifies, so
the settling check holds only up to -20 dBm and the largest creep is
printed as gain_drift_max_db.

1.25 Transients stalled at -20 C
--------------------------------

The first sign-off run of the two-mode benches on the extraction left the
tran bench at ss_cold and ff_cold and the low-to-high run of the mode
bench at ss_cold unfinished after 30 minutes each. The same tran deck on
the schematic at ss_cold stepped in about 1 ps from 0.26 us on, with no
tone yet and nothing ringing, and finished in 4 s with the five steering
units left out. The kit's RF model (rfmode = 1) is non-quasi-static with
five collocation points, and the off units' internal charge nodes held
the truncation-error step down at -20 C. Other settings were tried on the
same deck: trtol of 1, 2 and 7, maxord = 2, rshunt and a fixed 10 ps or
20 ps step still stalled, and the trapezoidal method passed the wake-up
but stalled once the tone began. With chgtol = 1e-12 C the tran bench
runs in 59 to 103 s a corner and the mode bench in 169 to 177 s, with the
mode figures at tt unchanged. The tran gain then reads 0.33 dB low in
high gain and 0.8 dB low in low gain at tt against the default, which the
function rows (at least 10 dB) can carry, while power and wake-up do not
move.

1.26 Step lost on the extraction
--------------------------------

The step is 15.06 dB at tt on the schematic and 13.09 dB on the
extraction (one device a PCell). The extraction holds 127.5 fF of wiring
capacitance between d2 and s2 (one Cw line), a path from s2 to d2 that
bypasses the steering units. The ac and sp benches were run at tt on a
copy of the extracted netlist without that line (``signoff sim`` of ac
and sp on a copy of the configuration under build/step_cause).

.. list-table::
   :header-rows: 1

   * - figure
     - extraction
     - without the d2 to s2 wiring
   * - step (dB)
     - 13.09
     - 14.76
   * - high-gain NF (dB)
     - 2.73
     - 2.72
   * - low-gain NF (dB)
     - 9.43
     - 9.93
   * - Re(Zin), high gain / low gain (ohm)
     - 45.3 / 37.3
     - 40.8 / 37.1
   * - S11, high gain / low gain (dB)
     - -18.4 / -15.1
     - -16.1 / -14.9
   * - least K, high gain / low gain
     - 7.29 / 53.2
     - 10.75 / 193

The path accounts for 1.7 of the 2 dB lost, and most of the gap between
the modes' Re(Zin). The source and drain buses of M2's row run side by
side in Metal3 along the whole row (layout/lna_core.py), which is where
the coupling is expected, but its split between the buses and the PCells'
own strips was not measured. The fix is to route d2 and s2 apart. It was
not made in this release, because without the path the high-gain Re(Zin)
falls to 40.8 ohm, within 1 ohm of the re_zin row, so the match has to be
centred again with it, and the unit counts must then be chosen again for
the step and nf_low. That work goes with the resizing for lower current.
The budget miss is listed in signoff/pending.

1.27 Datasheet generator on its first two-mode run
--------------------------------------------------

scripts/datasheet.py had been extended to both modes with tests on files
that it wrote itself, and its first run on the gain-step circuit stopped
twice. The noise table left out the ac bench's group of lna_step and the
hg resistor (0.044 of F - 1 at tt on the schematic), so the shares no
longer added up to the printed noise figure and the check stopped the run.
The compression table was read from its first line, but the bench writes
a comment above the header. The step group is now a row of the noise
table, and comment lines are skipped. A test now writes the compression
table with the bench's own writer and reads it back.

1.28 Layout script on the resized core
--------------------------------------

The first extraction of the resized core stopped twice in
layout/lna_core.py. The script required Cex, which the new input leaves
out, so Cex is now drawn only when the netlist holds it, and the ls strap
takes its place. With three replica fingers of M2 among eleven units the
centroid of the high-gain and steering groups could not lie on the main
unit, and the script stopped with "units on ('d2', 'vbh') are not centred
on the row". The replica of M2 was given four fingers, an even count,
1/12 of the six conducting units, so it runs 25 % denser than M2 at the
replica's 83 uA (lna_bias.spice).

1.29 Wake-up with a long replica feed
-------------------------------------

The PMOS feed of the replica was lengthened from 2 to 4 um for matching.
Its 28 units then loaded npa with so much gate capacitance that the supply
current settled 0.748 us after en rose at tt, inside the tran bench's
window, and the tran rows gave no value. The feed went back to 2 um, and
the matching was taken from the NMOS reference mirror (8 um long) and a
fifth replica finger instead (1.30). The wake-up was then 0.45 us at tt and
0.52 us at ss_cold, over the 0.5 us target, because vb1 charged Cin (3 pF)
through 20 kohm of Rb behind vb2's 25 uA branch. Rb was cut to 16 kohm,
which gives 0.38 us at tt and 0.48 us at ss_cold for 0.01 more of F - 1 in
the bias group (2.876 against 2.859 dB at tt).

1.30 Supply-current spread at 5 %
---------------------------------

With four replica fingers of M1 and the reference mirror's copies cut to
one 4 um finger each, the supply current spread over 30 samples at tt was
5.06 % of its mean, over the idd_spread row's 5 %. A fifth replica finger
gave 4.68 %, and the reference mirror at 8 um length gave 3.88 %
(``signoff sim`` of ac at tt with 30 samples). The sign-off run reads
3.85 %.

1.31 Fault F1 stalled at -20 C
------------------------------

With the kit's diodevss_2kv at rfin, the sp bench of fault F1 (Ls returned
to vdd) found no operating point at ss_cold. gmin and source stepping
failed, and the transient operating point ran for over 17 minutes before
it was stopped. The same deck converged without diodevss_2kv, and with
``.option rshunt=1e12``. The sp deck now carries that option, 1 Tohm from
every node to ground, and the intact block's sp figures did not move in
the fourth decimal at any corner.

1.32 Operating-point figures across plots
-----------------------------------------

Two new deck lines failed on their first run. The ac bench took its
nominal supply, a control variable, with the vector form ``$&``, and the
tran bench read ``vdd_now``, a vector of the previous plot, after a new
operating point had started a new plot, so the write of tran_op.raw found
nothing. Both now pass the value through a control variable.

1.33 Model bench and the kit's ESD library
------------------------------------------

The model bench rebuilt gazlna's top from spice/gazlna.spice without its
includes of the listed cells and stopped on the new include of
sg13g2_esd.lib as "not a listed cell". An include that names a file of
the project is still refused, and an include that the project does not
hold is kept for ngspice to find on the kit's source path.

1.34 Interstage sweep without a match
-------------------------------------

``make lm-sweep`` on the resized circuit found no match for Zin = 50 ohm
within its 12 Newton steps at Lm = 0, 2 nH and from 9 nH up, starting from
the design's Lg and Ls, so the target stopped with an error and the
ablation (Lm shorted) has no figure in this release. The match was found
from 4 to 8 nH, and the plain cascode without Cd1 and Cs2 matched at once.
At every unmatched point the Newton steps end with Ls at its 0.05 nH
floor and Re(Zin) still above 50 ohm (68.4 ohm at 0, 50.9 ohm at 2 nH and
52.4 to 140.1 ohm from 9 to 30 nH), which points to a match that needs an
Ls below that floor. The sweep prints these points as unmatched and fails
only where the netlist's own Lm finds no match. The plain cascode gave
3.428 dB at tt and 4.056 dB at ss_hot against 3.097 and 3.652 dB for the
chosen pi (scripts/lm_sweep.py, schematic with the estimated wire loads).

1.35 Touchstone noise frequencies in hertz
------------------------------------------

The first Touchstone file that gazlna/views.py wrote gave its
S-parameters in GHz and its noise block in Hz (2300000000.0 for
2.3 GHz), under the one option line ``# GHz S MA R 50``. scikit-rf 2.3
writes the noise frequencies in the unit of the network's noise_freq,
which Frequency.from_f leaves in Hz. A reader would have taken the noise
as lying far above the sweep. The noise frequency is now set to GHz before
the file is written, and tests/test_views.py reads the first noise
frequency back as 2.3.

1.36 xschem code block written empty
------------------------------------

The bench schematic's code block first netlisted as an empty line, with
no message, because xschem 3.4.7 reads ``format="tcleval(@value)"`` as an
attribute named ``value)``. ``tcleval(@value )`` with a space works.
xschem also exits with 10 on an undriven net and on a missing symbol, as
it does on a plain warning, so gazlna/symbols.py fails on any line of the
log beyond xschem's start-up messages, and tests/test_symbols.py plants
both cases (tests/cases/xschem_open_pin.sch and xschem_missing_symbol.sch).
xschem creates $HOME/.xschem even when it is given ``--rcfile``, so HOME
must be writable.

1.37 LEF open on TopMetal2
--------------------------

The first LEF abstract of lna_core obstructed only the layers that the core
draws on, so TopMetal2 was free across the whole block and a router could
have run a wire over the RF nodes on TopMetal1. layout/lef.py now adds one
obstruction over the whole block on TopMetal2. Via layers carry no
obstruction.

1.38 Match narrow over coil tolerance
-------------------------------------

With every coil at 0.9 or 1.1 times its value, the third release's match
reached -6.23 dB at ss_hot in high gain and -7.35 dB in low gain (coils
bench on the extraction of commit a20b12b, section 9.1), past the row's
-8 dB. The input loop has a Q near 2, its centre reactance at 2.44 GHz
spread over 21.8 ohm across the corners and modes, and Lg, Ls and Lm all
low moved it further at ss_hot. A 0.05 pF Cex from g1 to ls lowers the
loop's Q, and Lg 11.0 nH with Ls 1.95 nH recentres it; the worst case
is now -8.19 dB (ss_hot, high gain) and -8.62 dB (ss_cold, low gain)
(section 9.2).

1.39 Lm lowered moved the high-gain reactance
---------------------------------------------

Lowering Lm to 6.6 nH was tried to take Re(Zin)'s dependence on Lm down
through the pi (candidate C, section 9.2). It moved the high-gain centre
reactance to -13.4 ohm at tt, and the worst S11 over the coil
combinations fell to -7.63 dB at tt and -7.50 dB at ss_hot, with an NF
of 4.42 dB over the combinations at ss_hot against the 4.3 dB target.
Lm stays at 7 nH.

1.40 Tank tuned into the band
-----------------------------

Ld 5.2 nH, the value that makes the gain flat across the band, pulled
Re(Zin) down to about 38 ohm through Cgd1 and the cascode and put the
interstage resonance at 2.44 GHz at ss_cold, below the interstage row's
2.45 GHz. The tank stays detuned above the band, with Ld 4.8 nH and
Rdeq 2.0 kohm (section 9.3).

1.41 Cex of 0.1 pF
------------------

A 0.1 pF Cex brought the worst S11 over the coil combinations to
-9.71 dB, past the -9 dB target, but the figure of merit fell to about 8
at tt, below the target of 10, because the larger input capacitance cuts
the gain and raises the noise figure. Cex is 0.05 pF (section 9.2).

1.42 Safe-input run stopped at +6 dBm
-------------------------------------

The first ``make safe-input`` stopped at its first level, +6 dBm in high
gain, at every corner: ngspice gave "timestep too small" at Lg's inner
node at 4.19 ns (tt), while the ESD pair and M1's gate junctions swing
hard. With reltol = 1e-4 the run finished in 311 s; with the largest step
cut from 5 ps to 1 ps it finished in 48 s, so gazlna/safe_input.py now
steps at 1 ps at every level.

1.43 Touchstone check against the bench with the mixer
------------------------------------------------------

tests/test_views.py held the noise figure at 50 ohm of each Touchstone
view, gazlna alone, to the ac bench's nf within 0.05 dB, while the ac bench
carries the mixer fixture at rfout. On the fourth-release circuit the low-
gain views lay 0.052 dB (ss_cold) and 0.057 dB (ss_hot) below the bench
and the check failed. The gap is the fixture's own noise: with the
fixture's share of F - 1 taken out, the bench's figure agreed with the
view within 0.0001 dB at every corner in both modes (computed from the
ac bench's noise raw files of the sign-off run of section 9). The ac bench
now groups the fixture as mixer, apart from the load, and prints
nf_block_db and nf_block_low_db, the noise figure of gazlna alone, and the
test holds the views to those within 0.01 dB.

2 Budget misses
===============

The following targets of the design budget are missed and are listed in
signoff/pending. No limit of the specification and no own row is missed.
The figures are from the sign-off run named in section 9 (``make
signoff`` on the extraction, one device a PCell) unless named otherwise.

- S11 over the 16 coil combinations reaches -8.33 dB at tt, -8.69 dB at
  ss_cold and -8.19 dB at ss_hot in high gain and -8.62 dB at ss_cold in
  low gain, against the -9 dB target (section 9.6 of the architecture).
  The recorded attempts of section 9.2 gave -8.26 dB at tt (A),
  -8.15 dB at tt (B), -7.50 dB at ss_hot (C), -8.26 dB at tt (E) and
  -9.71 dB with a 0.1 pF Cex, which met the target at a figure of merit
  near 8, below its target of 10. The rows s11_coils and s11_coils_low
  (-8 dB) hold.
- The centre reactance of the input loop at 2.44 GHz spreads over
  19.1 ohm across the corners and modes (-8.94 ohm at tt in high gain to
  +10.13 ohm at ss_cold in low gain), against 8 ohm; the third release
  spread over 21.8 ohm.
- The gain's tilt from 2.40 to 2.48 GHz with nominal coils is 1.10 dB at
  tt and 1.29 dB at ff_cold in high gain, against 1 dB.
- abs(delta) from 1 to 10 GHz is 0.958 to 0.960 in high gain and 0.970
  to 0.972 in low gain at the four corners (read from the sp bench's raw
  files of the sign-off run by scripts/crossings.py's largest_delta_in),
  against 0.9. It is largest at 10 GHz, where the output is almost a pure
  reactance. The row's limit of 1 holds.
- The noise figure at tt in high gain is 3.09 dB against the third
  release's 3.0 dB target (2.88 dB in that release). The Cex, Lg and Ls
  that hold the match over the coil combinations and the new tank cost
  it (section 9.2); the figure of merit rose from 10.56 to 10.75, and the
  ss_hot targets hold (3.67 dB nominal, 3.83 dB mean plus 3 sigma).
- Re(Zin) of the two modes differs by 6.09 ohm at ss_cold, 6.24 ohm at
  ss_hot and 6.69 ohm at ff_cold (0.47 ohm at tt), against 5 ohm. Three
  attempts are recorded in section 8.6. S11 with nominal coils stays at
  -14.5 dB or below in both modes at every corner.

The gain from rfin to d1 is 5.8 at tt on the extraction (ac bench,
gain_d1). It is reported only, because the rows re_zin and k hold what its
old target protected.

3 Interstage inductor
=====================

This section records the choice of the first and second releases. The
pi of the third release is in sections 1.34 and 8.3.

``make lm-sweep`` sweeps Lm from 0 to 30 nH with Cd1 and Cs2 in place and
matches Lg and Ls again at each value, on the schematic with estimated
wire loads. Lm, Cd1 and Cs2 were chosen on a grid (Lm 5 to 10 nH, capacitor
sides 14 to 28 um) for the least noise figure at ss_hot that still holds
with Lm at 0.9 and 1.1 times its value and with 60 fF more at d1 and s2.
The surface is flat near 2.95 dB. Lm = 7 nH with Cd1 = 0.44 pF and
Cs2 = 0.60 pF had the least worst case, 2.955 / 2.985 / 2.971 / 3.003 dB
for the four cases. A smaller Cd1 than Cs2 helps, because the wide M2
already loads s2. Variants with one shunt capacitor or none gave 3.07 to
3.73 dB at ss_hot.

The table below was printed by ``make lm-sweep`` at tt and by the same
script with ``--corner ss_hot`` (Lg and Ls matched at tt), on the cascode
of eleven units with Cs2 = 0.87 pF and Cbyp = 6.5 pF.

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
   * - ablation, Lm shorted, Lg and Ls matched again
     - 4.213
     - 18.60
     - 5.473
     - 17.16
   * - plain cascode, no Lm, Cd1 or Cs2
     - 2.689
     - 20.10
     - 3.310
     - 19.46

Against the ablation the resonant Lm gains 1.43 dB of noise figure and
1.5 dB of gain at tt, and 2.09 dB and 2.3 dB at ss_hot. Against the plain
cascode it now loses 0.09 dB of noise figure at tt and 0.08 dB at ss_hot,
where eight units lost 0.04 and 0.03 dB. The off units add their source
capacitance at s2, which the plain cascode carries as well, but the pi
with Cs2 also sets the step (section 1.23). The sweep is flat from 7 to
8 nH at tt (2.779 and 2.762 dB), so Lm stays at 7 nH. The same runs
matched Lg to 4.70 nH and Ls to 2.09 nH at Lm = 7 nH. The coils stay at
4.96 and 1.75 nH, because the extracted Re(Zin) is 45 ohm and S11 is
below -20 dB at every corner with them. With the first bias and 1 um
fingers the loss against the plain cascode was 0.46 dB.

4 Extracted view
================

The sign-off now takes the one-device-a-PCell netlist of section 4.1
(``merge_fingers.py --as-pcells``, build/extracted/lna_core_pcells.spice),
which the kit's RF model was made for. The merged view below is kept for
comparison, and the finger-by-finger view as the core_gain row of
signoff/lna_core.toml. The figures of this section are from the layout
before the gain step.

Magic's netlist of the drawn core writes every finger as its own device.
layout/merge_fingers.py writes each set of fingers on the same four nets,
with the same model, size and mode, as one device with m = count, and
signoff/gazlna.toml signs off on that netlist through its extracted key.
ngspice scales every current, charge and conductance of the device by m,
so the gate resistance stays that of one finger, as in Magic's netlist.
The table below compares the two netlists at tt on the layout before Rdeq
was cut (``signoff sim`` of ac, sp and interstage on a copy of the
configuration without the extracted key, and with it).

.. list-table::
   :header-rows: 1

   * - figure
     - finger by finger
     - merged
   * - gain (dB)
     - 23.304
     - 23.304
   * - noise figure (dB)
     - 2.2574
     - 2.2573
   * - Re(Zin) (ohm)
     - 45.768
     - 45.768
   * - S11, worst in band (dB)
     - -20.956
     - -20.956
   * - K, least
     - 5.4954
     - 5.4953
   * - interstage resonance (GHz)
     - 2.6176
     - 2.6176

The two agree within 0.0001 dB, against the 0.05 dB required. A 0.15 us
transient takes 326 s on Magic's netlist and 18 s on the merged one, and
the tran bench takes about 80 s a corner in the sign-off run. The kit's
mismatch divides the spread of threshold and mobility by sqrt(m w l), so
one draw for m fingers has the spread of their sum. The width and length
offsets are drawn once for the group, which is pessimistic. The supply
current spread over 30 samples at tt reads 3.6 % of the mean on the merged
netlist against 2.9 % on the schematic.

4.1 Gate resistance
-------------------

Each extracted finger is simulated as a one-finger RF device, whose gate
resistance offset is not divided by the finger count of a PCell, so M1's
modelled gate resistance is about 1 ohm on the extraction against about
5 ohm for eight 8-finger devices. ``merge_fingers.py --as-pcells`` writes
the schematic's multi-finger devices with all of Magic's capacitance, and
the ac bench was run on both (``signoff sim`` on a copy of the
configuration, final layout).

.. list-table::
   :header-rows: 1

   * - corner
     - NF, fingers (dB)
     - NF, one device a PCell (dB)
     - gain, fingers (dB)
     - gain, one device a PCell (dB)
   * - tt
     - 2.274
     - 2.458
     - 21.95
     - 20.98
   * - ss_cold
     - 2.007
     - 2.153
     - 21.70
     - 20.61
   * - ss_hot
     - 2.764
     - 2.970
     - 21.21
     - 20.07
   * - ff_cold
     - 1.884
     - 2.047
     - 22.48
     - 21.71

Both views meet every noise row (at most 4.5 dB at every corner, 3.5 dB at
tt) and S11 (at most -17.5 dB). The drawn gate of one 4 um finger, contacted
at both ends by the PCell's gate ring, has about 7 ohm/sq x 30.8 sq / 12 =
18 ohm of silicided poly (sheet resistance of the kit's rsil model), so
the 64 fingers of M1 give about 0.3 ohm. The ring and its contacts were
not computed. The poly alone is below the 1 ohm of the finger-by-finger
view, and the view with one device a PCell meets every row that it was
run on, so the sign-off is made on the extraction.

5 Crossings
===========

``make crossings`` runs the ac and sp benches in both gain modes on the
extracted core (one device a PCell) at the crossings that the locked
corners leave out, with Lm 10 % off at ss_hot and over 30 samples at
ss_hot. The table below was printed by ``make crossings`` in the working
tree on the layout and extraction of the gain-step circuit of commit
f9092f7 (build/crossings).
abs(delta) from 0.1 to 10 GHz is 0.9833 to 0.9877 in high gain and the
same in low gain at every crossing, and is left out of the table.

.. list-table::
   :header-rows: 1

   * - crossing
     - gain (dB)
     - NF (dB)
     - S11 (dB)
     - K
     - abs(delta), 1 to 10 GHz
     - step (dB)
     - low-gain NF (dB)
     - low-gain S11 (dB)
     - low-gain K
   * - ss, 1.08 V, -20 C, high rppd, low cap_cmim
     - 22.15
     - 2.34
     - -17.2
     - 6.63
     - 0.9317
     - 12.89
     - 8.32
     - -13.2
     - 47.1
   * - ss, 1.08 V, 85 C, high rppd, low cap_cmim
     - 21.31
     - 3.24
     - -13.9
     - 6.77
     - 0.9271
     - 12.68
     - 9.85
     - -11.5
     - 48.0
   * - ff, 1.08 V, 85 C
     - 21.63
     - 3.17
     - -16.5
     - 7.19
     - 0.9305
     - 12.90
     - 10.16
     - -14.2
     - 52.8
   * - ff, 1.32 V, 85 C
     - 22.11
     - 3.10
     - -18.4
     - 7.21
     - 0.9347
     - 13.08
     - 10.09
     - -14.7
     - 52.8
   * - tt, passives both low (bcs)
     - 21.45
     - 2.76
     - -16.1
     - 7.06
     - 0.9279
     - 13.04
     - 9.31
     - -12.4
     - 51.6
   * - tt, passives both high (wcs)
     - 22.44
     - 2.73
     - -19.6
     - 7.56
     - 0.9368
     - 13.69
     - 9.64
     - -17.6
     - 55.4
   * - ss_hot, Lm 0.9 x 7 nH
     - 21.26
     - 3.41
     - -14.7
     - 8.09
     - 0.9295
     - 12.84
     - 10.30
     - -13.6
     - 57.2
   * - ss_hot, Lm 1.1 x 7 nH
     - 20.80
     - 3.35
     - -19.7
     - 8.77
     - 0.9295
     - 14.43
     - 11.41
     - -19.9
     - 66.8
   * - ss_hot, 30 samples (gain mean less, NF mean plus 3 sigma)
     - 20.82
     - 3.50
     -
     -
     -
     -
     -
     -
     -

No locked limit and no own row is missed at the crossings. In high gain
every budget holds but abs(delta) from 1 to 10 GHz, 0.927 to 0.937
against 0.9 (section 2). In low gain the step misses its budget of 15 to
17 dB at every crossing (12.68 to 14.43 dB, the row's 12 to 18 dB holds),
and nf_low misses its budget of 10 dB at ff at 85 C at both supplies
(10.16 and 10.09 dB) and at ss_hot with Lm 10 % off (10.30 and 11.41 dB,
the row's 12 dB holds). Against the nominal ss_hot corner of the sign-off
run (13.61 and 10.74 dB), Lm 10 % high raises the step by 0.8 dB and
nf_low by 0.7 dB, and Lm 10 % low lowers them by 0.8 and 0.4 dB. The
cause of that slope was not traced. The low-gain S11 is
-11.5 dB at worst, at ss with high rppd at 85 C, within its budget of
-10 dB. The NF at ss_hot in high gain with Lm 10 % off is 3.41 dB at most
and 3.50 dB at mean plus 3 sigma, against the 4.3 dB budget.

6 Linearity
===========

The iip3 bench drives two tones of -35 and -27 dBm available (11.25 and
28.25 mV of EMF). On the schematic with estimated wire loads at tt it gave
an IIP3 of 0.81 dBm with an IM3 slope of 3.20, peak swings of 0.128 V at d1
and 0.337 V at d2, and a least VDS of M1 of 0.285 V during the tones,
against 0.403 V static and 0.151 V of saturation voltage. M1 stays in
saturation at -27 dBm. The slope above 3 shows a higher-order term at the
upper level, and an intercept taken from the -27 dBm level alone reads
0.84 dB lower. The extracted core gave -2.22 dBm in the sign-off run of
commit 27fe147, with the fingers merged by m. On the one-device-a-PCell
extraction of the gain-step circuit the bench gives +0.54 dBm with an IM3
slope of 3.56, 0.143 V of peak swing at d1 and a least VDS of M1 of
0.257 V, and -4.47 dBm in low gain (sign-off run of ``.ci/run`` on commit
20fe3a5).

7 Block-cascade model
=====================

gazlna/model_bench.py runs as the command bench ``model`` of
signoff/gazlna.toml at every corner. It simulates the whole amplifier
first (.op, .ac and .noise from 2.3 to 2.6 GHz in 10 MHz steps, the ac
bench's circuit), then three blocks on their own, each through ``.sp``
with its noise flag on the same grid:

- input: Lg, Ls and the core's devices on lg, ls and M1's gate, with the
  bias network, from rfin to d1;
- cascode: Lm and the core's devices on s2, with the bias network, from d1
  to d2;
- tank: Ld, Rdeq, Ct, Cc and the mixer fixture, from d2 to rfout.

The blocks are cut by gazlna/cut.py from gazlna itself, its coils and the
same lna_core netlist that the whole amplifier simulates, so model and
transistors are compared on one view and a slip in either file reaches
both. On the extraction the flat core is cut at d1 and d2, with s2 inside
the cascode block. The schematic core is flattened first with the
extraction's net names (xinput_g1, xbias_nt), so that both views cut the
same way. Every
device goes to the block whose nets it touches. The bias network goes
whole into the runs of the input and the cascode, because M1 and M2 need
vb1 and vb2 from it, and a wiring capacitor that joins two blocks away from
d1 and d2 is split into a capacitor to vss at each end. On the extraction
that is 0.021 fF in all. d1 and d2 are held at the whole amplifier's
operating point through an ideal bias tee (1 H, 1 F), so each block runs
at the bias that it has in the amplifier and the ports carry no DC drop.

gazlna/model.py converts each block's short-circuit noise correlation
C_Y to the chain form C_A = T C_Y T^H with T = [[0, B], [1, D]], builds a
noisy scikit-rf two-port, cascades the three and takes the noise figure
for a 50 ohm source at 290 K. ngspice's C_Y is the physical noise at the
circuit's temperature, so referring to 290 K happens in the noise figure
alone. Its own NF output takes the source at the circuit's temperature and
is not used. On the whole amplifier at tt and ss_hot, the NF from its C_Y
equals the .noise NF within 0.0001 dB (2.2742 and 2.7639 dB). The gain is
1/A of the cascade, the open-circuit voltage gain to rfout with the mixer
as the only load, as in the ac bench.

IIP3 takes M1 alone at its operating point, drain and source held, and
sweeps its gate 120 mV either side in 1 mV steps. A fifth-order polynomial
over 60 mV either side gives gm, gm2 and gm3 (ids = I0 + gm v + gm2 v^2 +
gm3 v^3). The gate amplitude at the intercept is sqrt(4/3 abs(gm / gm3)), which
is referred to the source by the voltage gain vgs/Vs of the input match,
found by superposition from two .ac runs of the input block (1 V at each
port with the other shorted) and the load that the rest of the cascade
presents at d1. Left out are the feedback of Ls on the gate-source swing,
the gm2 products that it returns, and the nonlinearity of M1's output
conductance, the cascode and the load.

The table below was printed by the model bench on the extraction in the
sign-off run of ``.ci/run`` on a clean clone of commit 27fe147 (its
command.log at each corner).

.. list-table::
   :header-rows: 1

   * - corner
     - NF, model (dB)
     - NF, transistors (dB)
     - error at 2.44 GHz (dB)
     - largest error, 2.3 to 2.6 GHz (dB)
     - gain, model (dB)
     - gain error (dB)
     - IIP3, model (dBm)
   * - tt
     - 2.2737
     - 2.2742
     - 0.0005
     - 0.0007
     - 21.968
     - 0.020
     - -1.43
   * - ss_cold
     - 2.0070
     - 2.0070
     - 0.00004
     - 0.0002
     - 21.709
     - 0.013
     - -1.05
   * - ss_hot
     - 2.7637
     - 2.7639
     - 0.0002
     - 0.0004
     - 21.226
     - 0.015
     - -1.19
   * - ff_cold
     - 1.8829
     - 1.8837
     - 0.0008
     - 0.0009
     - 22.497
     - 0.021
     - -0.93

The model meets model_nf (0.5 dB) and its 0.3 dB target with more than two
orders of magnitude to spare, as a cascade of linear two-ports with their
full noise correlation must, because it leaves out only the coupling
through the shared bias network and the split wiring capacitance. The
gain error of 0.013 to 0.021 dB comes from the same coupling: vb2 couples
to vb1 and the gate through 14 fF and 40 fF of wiring on the extraction,
and the cascade breaks that path. On the schematic the model gives 2.4935
dB against 2.4931 dB at tt and 3.0028 dB against 3.0023 dB at ss_hot.

The model's IIP3 at tt is -1.43 dBm on the extraction against -2.22 dBm
from the iip3 bench, and -0.85 dBm against -0.80 dBm on the schematic.
The 0.8 dB on the extraction was not traced further. The bench's IM3 slope
of 3.22 shows a term above the third order at -27 dBm, which the cubic
model leaves out, and the extraction raises vgs/Vs from 0.640 to 0.683 and
with it the swing at d1, where the output conductance that the model also
leaves out acts.

In the sign-off run of ``.ci/run`` on commit 20fe3a5 (gain-step circuit,
one device a PCell) the model's noise figure agrees with the transistors'
within 0.0034 dB at 2.44 GHz and 0.0047 dB from 2.3 to 2.6 GHz, and its
gain within 0.048 dB, at every corner in high gain. Its IIP3 at tt is
-1.52 dBm against +0.54 dBm from the iip3 bench. That 2.1 dB gap was not
traced.

The model now runs the whole amplifier, the three blocks, the match runs
and M1's sweep once in each mode, with hg at vdd or at vss in every deck,
and prints the low-gain figures with _low before the unit
(nf_error_low_db). The own row model_nf_low holds nf_error_low_db to
0.5 dB at every corner. The table below was printed by the model bench on
the extraction of the low-current circuit in the sign-off run of
``.ci/run`` on a clean clone of commit 311e6d6.

.. list-table::
   :header-rows: 1

   * - corner
     - NF error, high gain (dB)
     - NF error, low gain (dB)
     - largest NF error, 2.3 to 2.6 GHz, low gain (dB)
     - gain error, low gain (dB)
     - IIP3, model, high / low gain (dBm)
   * - tt
     - 0.0017
     - 0.0011
     - 0.0071
     - 0.011
     - -10.50 / -10.48
   * - ss_cold
     - 0.0018
     - 0.0038
     - 0.0075
     - 0.0048
     - -10.64 / -10.20
   * - ss_hot
     - 0.0024
     - 0.0067
     - 0.0093
     - 0.0011
     - -10.69 / -10.33
   * - ff_cold
     - 0.0015
     - 0.0037
     - 0.0062
     - 0.0070
     - -10.07 / -10.30

The low-gain errors are a few times the high-gain ones but still two
orders below the row. At tt the iip3 bench gives -2.66 dBm in high gain and
-7.85 dBm in low gain, so the model lies 7.8 dB and 2.6 dB below it. The
model holds M1's cubic term only, which the mode leaves as it is. What
lowers the bench's IIP3 by 5.2 dB in low gain was not traced.

A model run at one corner takes 1.6 s of ngspice for the blocks, M1's
sweep and the match, against 0.43 s for the whole amplifier's ac and noise
over the same 31 points, so for gain and noise figure the model is about
four times slower than the transistors that it is compared with. It pays
where the transistor record is a transient: the iip3 bench takes 50.6 s at
tt for two levels on the extraction (``signoff sim`` of iip3 at tt), 25 s a
level, so the model's two-tone curve of 51 levels from -50 to 0 dBm
stands in for about 21 minutes of transients, a ratio of about 800 to its
1.6 s.

8 Low-current release
=====================

The third release sizes the amplifier again for a supply power near
1 mW. The figures of this section come from the sign-off run of
``.ci/run`` on commit e6974ee (extracted, one device a PCell) unless a
run is named.

8.1 Trade-off of the second release
-----------------------------------

``make tradeoff`` (benches/tradeoff.sp) sweeps iref from 5 to 20 uA at tt
in high gain on the extraction. The table below was printed on the
second-release circuit (commit 20fe3a5, doc/data/tradeoff_second_release.csv).
Lowering the current on those sizes cannot reach the target, because M1,
the match and the pi were sized for 1.8 mA of core current.

.. list-table::
   :header-rows: 1

   * - iref (uA)
     - power (mW)
     - gain (dB)
     - NF (dB)
     - S11 (dB)
     - figure of merit
   * - 5.0
     - 1.301
     - 19.84
     - 3.680
     - -13.1
     - 5.69
   * - 7.1
     - 1.756
     - 21.14
     - 3.113
     - -16.2
     - 5.70
   * - 10.0
     - 2.373
     - 22.01
     - 2.728
     - -20.1
     - 5.37
   * - 14.1
     - 3.229
     - 22.66
     - 2.435
     - -25.6
     - 4.89
   * - 20.0
     - 4.355
     - 23.28
     - 2.215
     - -31.5
     - 4.40

8.2 Sizing at fixed current
---------------------------

``make sizing`` (scripts/sizing.py) copies the netlists under
build/sizing for each point, draws M1 as 4-finger instances of the given
width with Cex = 0, feeds the replica ideally at the core current over the
mirror ratio, holds the capacitance at d1 with Cd1, matches Lg and Ls for
50 ohm at tt with the pi and estimated wire loads in place, and prints the
shares at tt, G, the input loop's Q, Re(Zin) in both modes and the noise
figure at tt and ss_hot. The rows below are from its run in the working
tree on the final netlists (Rdeq 1.6 kohm, eleven M2 units of 32 um), at
0.8 mA. The other two currents are in the script's output.

.. list-table::
   :header-rows: 1

   * - M1 (um)
     - gm/ID (S/A)
     - coil
     - channel
     - cascode
     - load
     - G (mS)
     - Q
     - gap (ohm)
     - NF tt / ss_hot (dB)
     - fom
   * - 128
     - 14.9
     - 0.520
     - 0.259
     - 0.093
     - 0.036
     - 31.9
     - 2.53
     - 7.5
     - 3.24 / 3.73
     - 8.4
   * - 160
     - 15.9
     - 0.435
     - 0.263
     - 0.111
     - 0.052
     - 28.6
     - 2.14
     - 6.6
     - 3.07 / 3.55
     - 8.9
   * - 192
     - 16.7
     - 0.379
     - 0.263
     - 0.134
     - 0.070
     - 26.2
     - 1.88
     - 6.0
     - 2.99 / 3.48
     - 8.9
   * - 256
     - 18.0
     - 0.310
     - 0.259
     - 0.194
     - 0.111
     - 23.4
     - 1.57
     - 5.3
     - 3.03 / 3.55
     - 8.2
   * - 384
     - 19.9
     - 0.242
     - 0.240
     - 0.351
     - 0.202
     - 21.2
     - 1.29
     - 4.8
     - 3.42 / 4.05
     - 6.2

The coil term falls and the cascode and load terms rise with the width,
as G falls with Ct. The noise figure is least near 192 to 224 um at every
current, and the figure of merit is largest from 160 to 192 um. M1 was
set to 192 um, twelve instances of four 4 um fingers, so the gate
resistance is 3.3 ohm, and Cex was removed. The Re(Zin) gap between the
modes grows as M1 narrows in this sweep, the opposite of the trend that
section 8.3 of the plan expected from Cgd1.

8.3 Power and design point
--------------------------

``make tradeoff`` on the new sizes gave the table below at tt on the
extraction. The figure of merit is largest at 7.1 uA (11.1 at 0.77 mW),
but there the noise figure at tt is 3.30 dB, over the 3.0 dB target, and
the target of 3.0 dB is met from about 9 uA up. The nominal 10 uA was
kept, with 1.05 mW and a figure of merit of 10.6. The noise figure at
ss_hot over 30 samples is then 3.57 dB (mean plus 3 sigma), against the
4.3 dB target.

.. list-table::
   :header-rows: 1

   * - iref (uA)
     - power (mW)
     - gain (dB)
     - NF (dB)
     - S11 (dB)
     - figure of merit
   * - 5.0
     - 0.559
     - 17.39
     - 4.059
     - -10.6
     - 10.17
   * - 7.1
     - 0.766
     - 19.64
     - 3.303
     - -16.4
     - 11.13
   * - 8.4
     - 0.898
     - 20.34
     - 3.061
     - -21.7
     - 11.00
   * - 10.0
     - 1.053
     - 20.84
     - 2.876
     - -32.0
     - 10.56
   * - 14.1
     - 1.471
     - 21.48
     - 2.602
     - -18.5
     - 9.11
   * - 20.0
     - 2.032
     - 21.74
     - 2.423
     - -12.3
     - 7.52

The pi was tuned again on the schematic with estimated wire loads. Cd1
and Cs2 were stepped (0.35 to 0.66 pF and 0.80 to 1.60 pF), Lg and Ls
matched again at each step, and the noise figure read at tt and at ss_hot
with Lm at 7 nH and 10 % low and high. Cd1 = 0.50 pF with Cs2 = 0.95 pF
gave the least worst case, 3.58 dB at ss_hot with Lm 10 % low, against
3.78 dB for the first cut (0.55 and 1.18 pF) and 5.33 dB for 0.66 and
1.60 pF, whose resonance falls below the band. The pi resonates at 2.54
to 2.72 GHz over the corners on the extraction. Rdeq was raised from 540
ohm to 1.6 kohm, which cut the load share from 0.14 to 0.09 at tt on the
schematic, and K stays at 5.99 or more in high gain. Ld stays at 4 nH.
Lg and Ls were centred on the extraction at 12.0 and 1.1 nH.

Two checks of section 8.1 of the plan were run on the extraction in the
working tree after the sign-off run. With 60 fF more at d1 and at s2 (a
copy of the netlist under build/pi_60f) the noise figure at ss_hot is
3.47 dB with Lm at 7 nH and 3.51 and 3.68 dB with Lm 10 % low and high,
nf_low at most 11.1 dB and S11 at most -12.1 dB in both modes. With each
coil 10 % off (``signoff sim`` of ac and sp with ``--at``, build/coils_*)
S11 stays within -12 dB in both modes for Ls and Ld, but Lg 10 % low gives
-9.35 dB at ss_hot and -11.4 dB at tt in high gain, and Lg 10 % high gives
-10.4 dB at tt in low gain. The input loop's Q of about 1.9 narrows the
match, as the plan expected. The limit of -8 dB holds, and the miss of the
-12 dB target is listed in signoff/pending.

8.4 Bias
--------

The bias draws 110.7 uA from vdd at tt (104.5 to 116.4 uA over the
corners), the step's gates included. The replica runs at 83 uA with five
M1 fingers, the vb2 branch at 25 uA into a 2.9 pF Cbyp, and the reference
mirror gives 5 uA to each branch. The supply current spread over 30
samples at tt is 3.85 % of its mean. The wake-up is 0.36 to 0.48 us over
the corners in both modes, and vb2 moves by 7.7 to 10.0 % at an hg edge
(mode bench, largest at ff_cold). ``make headroom`` (schematic, ss_cold, 30
samples) gave 0.309 V of VDS for M1 and 56.6 mV of margin for vb2's source
in their worst samples.

8.5 Unit counts
---------------

The unit counts were chosen from the step and the low-gain noise figure
at ss_hot, with each group one unit larger or smaller (``signoff sim`` of
ac at tt and ss_hot on the extraction, build/units_4 and build/units_6,
before Rb was cut to 16 kohm).

.. list-table::
   :header-rows: 1

   * - main, high-gain and steering units
     - step tt / ss_hot (dB)
     - nf_low tt / ss_hot (dB)
     - NF tt / ss_hot (dB)
   * - 1 + 4 + 4
     - 13.11 / 13.21
     - 7.56 / 8.77
     - 2.89 / 3.43
   * - 1 + 5 + 5
     - 14.49 / 14.61
     - 8.25 / 9.53
     - 2.86 / 3.40
   * - 1 + 6 + 6
     - 15.56 / 15.72
     - 8.82 / 10.15
     - 2.84 / 3.38

The low-gain noise figure rises by about 0.7 dB for each dB of step, and
all three counts keep it under the 11.5 dB target at ss_hot. 1 + 5 + 5 was
kept, because 1 + 4 + 4 leaves the slow corners and Lm 10 % low near 13 dB.

The step's units cost the high-gain noise figure little at this current.
At tt the high-gain units add 0.050 of F - 1, the steering units 0.0005 and
lna_step with the bench's hg resistor 0.034, 0.085 of the 0.93 in all,
about 0.2 dB. In the second release the step raised the noise figure from
2.46 to 2.73 dB at tt.

8.6 Wiring between d2 and s2, and the mode gap
----------------------------------------------

The cascode units are now contacted at their strip ends without the
PCell's Metal2 pads, which took the capacitance between d2 and s2 from
127.5 fF to 31.6 fF. Extracting one M2 unit alone showed that about 10 fF
a 16-finger unit lies between the PCell's own Metal1 strips, so it cannot
be routed away. Whether the kit's RF model already holds this strip
coupling was not found. ``scripts/cap_classes.py`` removes each class of
extracted capacitance from a copy of the netlist under build/cap_classes
and runs the ac bench. Its run on the final circuit printed the table
below at tt.

.. list-table::
   :header-rows: 1

   * - removed
     - fF
     - step (dB)
     - NF (dB)
     - nf_low (dB)
     - Re(Zin) high / low (ohm)
   * - nothing
     - 0
     - 14.51
     - 2.876
     - 8.25
     - 50.8 / 45.9
   * - d2 to s2
     - 31.6
     - 15.47
     - 2.874
     - 8.44
     - 48.1 / 46.0
   * - off units' gates to d2 and s2
     - 31.6
     - 14.52
     - 2.875
     - 8.27
     - 51.1 / 46.2
   * - s2 to vdd
     - 25.9
     - 14.46
     - 2.884
     - 8.26
     - 51.5 / 46.5
   * - d1 to s2 and d2
     - 4.0
     - 14.45
     - 2.878
     - 8.21
     - 50.3 / 45.3

The remaining d2 to s2 path still costs 1 dB of step and 2.7 ohm of the
gap at tt. The other classes move the step by under 0.1 dB. The gap is
4.85 ohm at tt, 1.81 at ss_cold, 0.83 at ss_hot and 6.70 ohm at ff_cold.
Three attempts were made to bring ff_cold within 5 ohm, each on the
extraction at the four corners with the match left as it was.

.. list-table::
   :header-rows: 1

   * - attempt
     - gap tt / ff_cold (ohm)
     - other effect
   * - 150 ohm rppd from the steering drains to vdd, so s2 sees a load in
       low gain
     - 7.10 / 8.58
     - step 13.3 dB at tt
   * - Cd1 0.38 pF and Cs2 1.09 pF in place of 0.50 and 0.95 pF
     - 6.14 / 7.22
     - Re(Zin) 35 ohm at tt
   * - M1 narrowed to 160 um, Lg and Ls matched again
     - 6.27 / 8.33
     - NF 2.97 dB at tt

None narrowed the gap, so the design was left as it is and the miss is
listed in signoff/pending. S11 is -14.1 dB or below in both modes at every
corner, so the match holds the -12 dB target in both modes.

8.7 Control nets
----------------

The bias channel now holds the signal nodes at its foot under the vss
track, and hg, en and the logic nets at its head, and Rb sits first in
the bias row, so g1's track is about 4 um long. layout/coupling.py, run
by ``make extract``, prints 0.071 fF from hg and from en to g1 and at most
0.018 fF from any other control net to g1, lg, d1, s2 or d2, against 75 fF
before. The bench's hg and en resistors now add nothing measurable to the
noise at g1 through the wiring.

8.8 Strong input
----------------

``make esd`` (benches/esd.sp, schematic, tt, 100 ns a level) printed the
figures below. M1's gate swings about 1.8 times the EMF's amplitude about
its 0.47 V bias, because the input network resonates, so the gate passes
the supply range long before either diode conducts.

.. list-table::
   :header-rows: 1

   * - available input
     - peak VGS of M1 (V)
     - peak VGD of M1 (V)
     - least VGS (V)
     - diode currents, to vdd / to vss (mA)
   * - +5 dBm
     - 2.51
     - 2.52
     - -1.91
     - 0.33 / 0.49
   * - +10 dBm
     - 3.89
     - 3.90
     - -3.70
     - 0.65 / 9.83

The kit's documents on this machine are PDF files that no tool here could
read as text, so no voltage rating of the thin-oxide device was taken from
them. Against the 1.32 V top of the supply range, and with the gate swing
taken as 1.8 times the EMF below +5 dBm, the largest input that keeps the
peak VGS of M1 within 1.32 V is about -3 dBm available. This is an
estimate from the +5 dBm run, not a run at that level.

8.9 Crossings of the third release
----------------------------------

``make crossings`` printed the table below in the working tree on the
final circuit. abs(delta) from 0.1 to 10 GHz is 0.9817 to 0.9866 in both
modes at every crossing. The misses are of design budgets only.

.. list-table::
   :header-rows: 1

   * - crossing
     - gain (dB)
     - NF (dB)
     - S11 (dB)
     - abs(delta) 1 to 10 GHz
     - step (dB)
     - nf_low (dB)
     - S11 low gain (dB)
   * - ss_rhigh_cold
     - 20.24
     - 2.51
     - -20.5
     - 0.950 (budget)
     - 14.31
     - 7.19
     - -18.0
   * - ss_rhigh_hot
     - 19.50
     - 3.47
     - -12.6
     - 0.947 (budget)
     - 14.01
     - 8.78
     - -12.3
   * - ff_low_hot
     - 20.59
     - 3.32
     - -17.6
     - 0.951 (budget)
     - 14.38
     - 9.03
     - -19.0
   * - ff_high_hot
     - 20.78
     - 3.26
     - -20.9
     - 0.953 (budget)
     - 14.50
     - 8.86
     - -17.7
   * - tt_passives_bcs
     - 19.75
     - 2.96
     - -18.7
     - 0.948 (budget)
     - 14.26
     - 8.11
     - -17.3
   * - tt_passives_wcs
     - 22.14
     - 2.84
     - -21.8
     - 0.957 (budget)
     - 14.98
     - 8.50
     - -15.9
   * - ss_hot, Lm 7 nH less 10 %
     - 21.80
     - 3.56
     - -11.3 (budget)
     - 0.952 (budget)
     - 13.66
     - 9.13
     - -12.3
   * - ss_hot, Lm 7 nH plus 10 %
     - 20.38
     - 3.49
     - -19.6
     - 0.952 (budget)
     - 15.46 (budget)
     - 10.38
     - -15.6

Over 30 samples at ss_hot the gain is 21.11 dB (mean less 3 sigma) and
the noise figure 3.57 dB (mean plus 3 sigma). ``make en-cycle`` (hg taken
low while en is low) woke the block in low gain with a step of 15.14 dB
at tt and 15.36 dB at ss_hot, drawing 0.093 and 0.106 uA while en was
low.

9 Fourth release: match over coil tolerance, tank and safe input
================================================================

The figures of this section come from ``make signoff`` in the working
tree on the circuit of commit fcfdca9 (both configurations SIGNOFF PASS,
lna_core simulated from its extraction written back as one device a
PCell), unless a paragraph names another run. Combinations of the coils
are written as four digits for Lg, Ls, Lm and Ld, 9 for 0.9 times the
nominal value and 1 for 1.1 times; the coils bench reads the nominal
values from the netlist with ``.csparam``.

9.1 Coil tolerance of the third release
---------------------------------------

The coils bench (benches/coils.sp, gazlna/coils.py) was run first on the
third-release circuit: ``signoff sim signoff/gazlna.toml coils --corner
tt,ss_cold,ss_hot,ff_cold`` on the extraction of commit a20b12b, in a
separate worktree. The worst S11 is taken over 2.40, 2.44 and 2.48 GHz
and the 16 combinations, the noise figure and least gain over the
combinations (high gain), and the centre reactance, Re(Zin) and tilt
(gain at 2.48 GHz less that at 2.40 GHz) with nominal coils.

.. list-table::
   :header-rows: 1

   * - corner
     - worst S11, high gain (dB)
     - worst S11, low gain (dB)
     - centre X, high / low (ohm)
     - Re(Zin), high / low (ohm)
     - worst NF, high gain (dB)
     - least gain, high gain (dB)
     - tilt, high gain (dB)
   * - tt
     - -8.01 (9991)
     - -8.13 (9999)
     - -2.4 / 5.1
     - 50.8 / 45.9
     - 3.20
     - 15.51 (1119)
     - 0.89
   * - ss_cold
     - -8.68 (9991)
     - -8.29 (1919)
     - 1.9 / 12.0
     - 54.5 / 52.7
     - 2.72
     - 16.09 (1119)
     - 0.86
   * - ss_hot
     - -6.23 (9991)
     - -7.35 (9999)
     - -9.8 / 0.0
     - 48.9 / 48.1
     - 3.79
     - 16.20 (1119)
     - 1.43
   * - ff_cold
     - -8.59 (1919)
     - -7.70 (1919)
     - 6.7 / 11.2
     - 51.0 / 44.3
     - 2.68
     - 14.71 (1119)
     - 0.25

s11_coils misses -8 dB at ss_hot, and s11_coils_low at tt, ss_hot and
ff_cold. The centre reactance spreads over 21.8 ohm, from -9.8 ohm at
ss_hot in high gain to +12.0 ohm at ss_cold in low gain, and the least
gain lies below the 17 dB target at every corner, with Ld 10 % high
(detuned further) and Lg, Ls and Lm high.

9.2 Match candidates
--------------------

Each candidate was run through the coils bench on the extraction in the
working tree, which prints the worst S11 over the combinations, the
centre reactances and the NF at every corner it is run at. The figures
recorded for each are given below; where a corner was not run or a figure
not recorded, the table says so.

.. list-table::
   :header-rows: 1

   * - candidate
     - change from the third release
     - worst S11 over the combinations (dB)
     - other figures
   * - A
     - Cex 0.05 pF from g1 to ls, Lg 11.0 nH (was 12.0), Ls 1.95 nH
       (was 1.1), Ld 5.0 nH (was 4.0)
     - -8.26, at tt
     - figure of merit 10.75 at tt; least gain 16.65 to 16.77 dB at the
       slow corners; interstage resonance 2.462 GHz at ss_cold
   * - B
     - A with Rdeq 2.0 kohm (was 1.6)
     - -8.15 / -9.85 at tt, -8.25 / -10.16 at ss_hot (high / low)
     - figure of merit 11.03 at tt; least gain 19.61 dB at tt; NF 3.66
       nominal and 4.15 dB worst at ss_hot; tilt 1.26 dB at ff_cold
   * - C
     - A with Lm 6.6 nH (was 7)
     - -7.63 at tt, -7.50 at ss_hot
     - centre reactance -13.4 ohm at tt in high gain; worst NF 4.42 dB
       at ss_hot
   * - D (chosen)
     - B with Ld 4.8 nH
     - -8.33 / -9.77 at tt, -8.69 / -8.62 at ss_cold, -8.19 / -10.16 at
       ss_hot, -9.13 / -9.20 at ff_cold
     - section 9.3
   * - E
     - B with Cs2 24 (the pi's capacitor at s2 larger)
     - -8.26 at tt
     - centre reactance -11.3 ohm at tt in high gain; figure of merit
       10.70 at tt
   * - Cex 0.1 pF
     - Cex 0.1 pF with Lg and Ls retuned
     - -9.71
     - figure of merit near 8 at tt (note 1.41)
   * - Ld 5.2 nH
     - the tank tuned to the band
     - not recorded
     - Re(Zin) near 38 ohm; interstage resonance 2.44 GHz at ss_cold
       (note 1.40)

The Cex of 0.05 pF lowers the loop's Q, so the same reactance error costs
less return loss, and Lg and Ls recentre the loop with it in place. The
chosen circuit's noise figure at tt is 3.09 dB against 2.88 dB for the
third release (coils bench runs of sections 9.1 and 9.2). Lowering Lm (C) and
enlarging the pi's capacitor at s2 (E) both moved the high-gain centre
reactance away from the low-gain one, so the pi was left as it was. A
0.1 pF Cex alone reached the -9 dB target, at a figure of merit near 8;
with the figure of merit held at 10 or more, no candidate reached -9 dB,
which agrees with the loop model of the architecture's section 9.1 (about
-10 dB with a figure of merit near 9.3). D won over B, which had the
higher figure of merit (11.03 against 10.75), because Ld 4.8 nH keeps the
interstage resonance at 2.477 GHz at ss_cold against B's Ld 5.0 nH with
2.462 GHz, nearer the row's 2.45 GHz, and keeps Re(Zin) at 49.0 ohm or
more in high gain at every corner, with the least gain over the
combinations still at 17.76 dB or more.

The chosen circuit on the sign-off run:

.. list-table::
   :header-rows: 1

   * - corner
     - worst S11, high gain (dB)
     - worst S11, low gain (dB)
     - centre X, high / low (ohm)
     - Re(Zin), high / low (ohm)
     - worst NF, high gain (dB)
     - least gain, high gain (dB)
     - tilt, high gain (dB)
   * - tt
     - -8.33 (9991)
     - -9.77 (1919)
     - -8.9 / 2.8
     - 54.7 / 55.2
     - 3.53
     - 18.74 (9199)
     - 1.10
   * - ss_cold
     - -8.69 (1911)
     - -8.62 (1911)
     - 1.3 / 10.1
     - 54.1 / 60.2
     - 3.02
     - 17.90 (1111)
     - -0.74
   * - ss_hot
     - -8.19 (9991)
     - -10.16 (1119)
     - -5.9 / 1.8
     - 49.0 / 55.2
     - 4.16
     - 17.76 (1111)
     - -0.28
   * - ff_cold
     - -9.13 (9191)
     - -9.20 (1919)
     - -5.0 / 4.9
     - 61.8 / 55.1
     - 2.98
     - 17.92 (1119)
     - 1.29

s11_coils and s11_coils_low hold -8 dB at every corner; the -9 dB target
is met at ff_cold in both modes and at tt and ss_hot in low gain only
(section 2). The NF over the combinations at ss_hot is 4.16 dB, within
the 4.3 dB target. The centre reactance spreads over 19.1 ohm against the
8 ohm target (section 2).

9.3 Tank and gain
-----------------

The tank stays detuned above the band, as the architecture's section 9.2
allows: a detuned tank lowers the gain without adding noise, while a
tuned one needs a smaller Rdeq and pulls Re(Zin) down (note 1.40). With
Ld 4.8 nH, Ct 0.6 pF and Rdeq 2.0 kohm the gain with nominal coils is
22.6 to 23.3 dB at 2.44 GHz at the four corners, the least gain over the
combinations 17.76 dB (ss_hot), against 14.71 dB in the third release,
and the tilt -0.74 to 1.29 dB. The tilt misses the 1 dB target at tt
(1.10 dB) and ff_cold (1.29 dB); Ld 5.0 nH (B) gave 1.26 dB at
ff_cold, and the flat gain of Ld 5.2 nH came with the costs of note
1.40. The NF at ss_hot
is 3.67 dB nominal and 4.16 dB at worst over the combinations.

The figure of merit at tt is 10.75 (fom row, 1.036 mW operating point;
the tran bench gives 1.039 mW), within the target of 10 and below the
aim of 11. ``make tradeoff`` on the extraction in the working tree gives
11.21 at 7.07 uA (0.757 mW, NF 3.61 dB) as its best and 10.75 at the
nominal 10 uA, against 11.13 and 10.56 for the third release (commit
a20b12b, doc/data/tradeoff_third_release.csv); the datasheet plots both.

9.4 Compression and the swing at d2
-----------------------------------

The compression bench prints the peak of V(d2) and the least VDS of the
M2 units at every level. Up to -20 dBm in high gain V(d2) peaks at 1.69 V
at tt, 1.56 V at ss_cold, 1.51 V at ss_hot and 1.81 V at ff_cold, and the
least VDS of M2 is 0.39, 0.33, 0.36 and 0.47 V; in low gain V(d2) peaks
at 1.17 to 1.41 V. drop20 is 0.045 to 0.092 dB in high gain and 0.16 to
0.28 dB in low gain, within the 0.5 dB target. The input 1 dB point is
-16.3 to -13.8 dBm in high gain and -14.9 to -11.6 dBm in low gain. The
gain drop is small where V(d2) already passes the kit's 1.6 V, so the
compression point does not show d2's limit, and the safe input of
section 9.5 is set by it.

9.5 Statistic of gain_lv
------------------------

In the third release's sign-off run signoff printed 22.16 dB (ss_cold)
and 21.91 dB (ss_hot) for gain_lv, the mean plus three sigma of its 30
samples, while the mean less three sigma was 21.67 and 21.11 dB. In the
sign-off run of this section signoff 1.6c printed two figures for each
corner, 23.03 and 23.65 dB at ss_cold and 22.51 and 23.22 dB at ss_hot,
and judged the row on the lower. The mean less three sigma computed here
from the 30 samples' run logs (gain_db, sample standard deviation) is
23.03 and 22.51 dB, the same. The own row gain_lv_lower (gain_neg_db,
mean plus three sigma at most -9 dB) prints -23.03 and -22.51 dB. The
pending row gain_lv_statistic stays, with what was seen in both runs.

9.6 Safe input
--------------

``make safe-input`` (gazlna/safe_input.py) ran on the extraction in the
working tree on the circuit of commit fcfdca9, at tt, ff_cold and the slow
process at 1.32 V and -20 C (ss_high_cold), in 451 s of wall time for the
whole target, three corners on three cores beside other runs (12 to 14
levels a corner, 22 to 42 s a level). Each level drives one tone at
2.44 GHz from 50 ohm with the mixer load, ramped over 5 ns, and takes the
peaks of every terminal pair of M1 and of the main, high-gain and steering
units of M2 over cycles 24 to 36; the limits (VGS_MAX to VSB_MAX of the
sg13_lv_nmos card, 1.6 V each) are read from the kit's
sg13g2_moslv_parm.lib under PDK_ROOT. The bisection runs +6 dBm first,
then halves the range from -40 dBm until the safe and the failing level
lie 1 dB apart.

.. list-table::
   :header-rows: 1

   * - corner
     - high gain: safe / first failing level
     - pair that fails first, peak
     - low gain: safe / first failing level
     - pair that fails first, peak
   * - tt
     - -22 / -21 dBm
     - VDB of M2's main unit, 1.641 V
     - -3 / -2 dBm
     - VGD of M1, 1.638 V
   * - ff_cold
     - -25 / -24 dBm
     - VDB of M2's main unit, 1.623 V
     - -8 / -7 dBm
     - VDB of M2's main unit, 1.611 V
   * - ss, 1.32 V, -20 C
     - -26 / -25 dBm
     - VDB of M2's main unit, 1.606 V
     - -6 / -5 dBm (undecided)
     - VDB of M2's main unit, 1.5997 V, within the run's 0.0032 V of
       uncertainty

At +6 dBm every corner fails first at VGD of M1 (3.37 V at tt in high
gain). In high gain d2 sets the limit at every corner, as finding W8 of
the review expected; the bulk of the main and high-gain units is on vss,
so VDB is V(d2). Low gain must be selected above -26 dBm available, and
it holds to -8 dBm at the three corners. The standard's largest input of
-20 dBm, which finding W8 of the review names, therefore needs low gain
at every corner. The first run
of the target stopped at +6 dBm (note 1.42).

9.7 Crossings of the fourth release
-----------------------------------

``make crossings`` printed the table below in the working tree on the
circuit of commit fcfdca9, on the extraction, in both modes. abs(delta)
from 0.1 to 10 GHz is 0.9802 to 0.9856 in both modes at every crossing.
Every locked and own row holds; the misses are of the delta budget only.
The step now lies within its 13 to 15 dB target at every crossing (13.33
to 14.99 dB).

.. list-table::
   :header-rows: 1

   * - crossing
     - gain (dB)
     - NF (dB)
     - S11 (dB)
     - abs(delta) 1 to 10 GHz
     - step (dB)
     - nf_low (dB)
     - S11 low gain (dB)
   * - ss_rhigh_cold
     - 22.34
     - 2.73
     - -15.3
     - 0.9567 (budget)
     - 13.68
     - 8.26
     - -20.9
   * - ss_rhigh_hot
     - 21.50
     - 3.74
     - -12.4
     - 0.9540 (budget)
     - 13.33
     - 9.89
     - -15.0
   * - ff_low_hot
     - 22.94
     - 3.55
     - -15.7
     - 0.9573 (budget)
     - 13.75
     - 10.04
     - -20.9
   * - ff_high_hot
     - 23.34
     - 3.48
     - -16.5
     - 0.9594 (budget)
     - 13.90
     - 9.86
     - -19.0
   * - tt_passives_bcs
     - 21.80
     - 3.20
     - -15.3
     - 0.9543 (budget)
     - 13.68
     - 9.15
     - -20.2
   * - tt_passives_wcs
     - 23.83
     - 3.02
     - -20.4
     - 0.9623 (budget)
     - 14.58
     - 9.46
     - -15.6
   * - ss_hot, Lm 7 nH less 10 %
     - 22.40
     - 3.91
     - -12.8
     - 0.9583 (budget)
     - 13.36
     - 10.40
     - -17.2
   * - ss_hot, Lm 7 nH plus 10 %
     - 22.29
     - 3.64
     - -17.7
     - 0.9583 (budget)
     - 14.99
     - 11.09
     - -14.4

Over 30 samples at ss_hot the gain is 22.51 dB (mean less 3 sigma) and
the noise figure 3.83 dB (mean plus 3 sigma). ``make en-cycle`` (hg taken
low while en is low) woke the block in low gain with a step of 14.55 dB
at tt and 14.74 dB at ss_hot, drawing 0.099 and 0.117 uA while en was
low.
