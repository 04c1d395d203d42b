Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. Each
finding below gives the failing case they worked through, its severity, what the plan
and this first cut do about it, and the test or run that covers it. Two further cases
came from a second reading of the plan (S1 and S2).

.. list-table::
   :header-rows: 1
   :widths: 5 30 14 30 21

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - The X follower's drain on the mirror diode follows vdd, so X moves by about 5% of
       the supply ripple and the output by about 15 times that at 100 MHz. The Z copy's
       drain conductance feeds the TIA directly.
     - blocks supply rejection
     - NMOS cascode on the follower (gate referred to vss), PMOS cascodes on the Z and ZB
       copies and on the level shifter's source (gates referred to vdd), bias lines made
       supply independent, and a feed-forward capacitor from vdd into the X cascode's
       source against the mirror's input capacitance. The row is met at tt and ff_cold
       and still missed at ss_cold, ss_hot and ff_hot.
     - ``supply_rejection`` at every corner; ``psr.x_gain_db`` (supply to X at 100 MHz)
       printed by the same bench
   * - R2
     - A trim chord drawn 20 and 120 uA out of ``in`` reads rx about 7 Ohm low, so the
       trimmed die sits at 37 to 46 Ohm.
     - blocks the input resistance rows
     - 50 uA forced into and 50 uA out of ``in`` about the dark point, read to 50 uV;
       ZB cascode; strips 2 um long.
     - ``tests/test_trim.py`` (a bent I-V curve on which the old chord picks code 4 and
       the symmetric chord code 8); ``input_resistance`` rows
   * - R3
     - A level shift carried as PMOS overdrive moves X from 0.13 V (ss_cold) to 0.36 V
       (ss_hot).
     - blocks input resistance at ss_hot and sink headroom at ss_cold
     - replica servo holds X - Y at vref; X between 0.18 and 0.26 V at every corner.
       Saturation margins are still slightly negative at some corners.
     - ``op`` bench: ``x_level`` and ``saturation_margin`` rows of the project's own
   * - R4
     - Noise at 105 C reaches 19 to 21 pA/rtHz at code 15, and every 100 Ohm of switch
       path adds 17 pA^2.
     - no margin on noise at the hot corners
     - switch path under 100 Ohm (81 Ohm at ss_hot); the conveyor's mirror and sinks
       still exceed the budget, so the row is missed except at ss_cold. The plan's
       lever, a local gm boost on the follower at a lower current, is not built yet.
     - ``noise`` row; ``make noise-contrib`` (contributions by device at ss_hot)
   * - R5
     - Benches at the worse of codes 0 and 15 measure a setting no trimmed die runs at,
       and the input pole left out the bond resistance.
     - costs most of the bandwidth margin
     - ``ac``, ``input``, ``psr`` and ``noise`` run the tester's trim for their corner
       and sample first; all 16 codes are swept for stability only.
     - those rows; ``make codes``
   * - R6
     - Under constant-gm bias the TIA's gain rises and its output pole falls at ff_cold,
       taking the margin to 49 to 54 degrees.
     - may block the TIA margin at ff_cold
     - Rf set for gain; the Miller capacitance at the input dominates the loop, and the
       margin is above 100 degrees at every corner.
     - ``tia_phase_margin`` at every corner
   * - R7
     - The transimpedance line gives 66.2 to 66.7 dBOhm at ff_cold once the Z node's
       conductance is counted.
     - takes most of the transimpedance margin
     - Z cascode; the gain was put into Rf (1.6 kOhm) with a driver gain of about 1.15
       rather than 1.5, because the driver's resistors added noise.
     - ``transimpedance`` at every corner
   * - R8
     - 8 Ohm taps around 120 Ohm left code 15 near -1 Ohm and code 0 near 67 Ohm.
     - breaks the stability of the trim search
     - taps from 100 to 160 Ohm in 4 Ohm steps; every code keeps Re(Zin) at 10 MHz
       positive at every corner.
     - ``make codes`` (``runs/codes.md``)
   * - R9
     - At ss_cold a 150 uA photocurrent takes the driver to vdd, so compression starts
       near 105 uA.
     - minor, the compression row is a stretch row
     - the model is to take its clip levels from the block runs; the model is not built
       yet.
     - ``compression`` row (pending with the model)
   * - S1
     - A start-up device too weak to start the core leaves the macro in its zero-current
       state at a constant output; a bench that only times the approach to the output's
       own final level reports about 0 us and passes.
     - a dead macro would meet every row
     - the start-up bench compares the output level and supply current after each ramp
       with those of the live operating point, refuses an operating point that draws
       under 1 mA, and fails if the output still moves at the end. It caught a real case
       in this design: the cascoded core did not start until a second start-up device
       was added.
     - ``startup`` row; ``tests/test_spice.py`` (dead bias and dead operating point)
   * - S2
     - On the chip the trim pins and inverter outputs carry the supply ripple, and the
       gate capacitance of the tree's switches puts it on Y; a bench with quiet trim pins
       sees only the inverter's share.
     - could block supply rejection
     - every switch gate line, true and complement, has two RC sections to vss inside
       ``rcomp``; the fixture drives the high trim pins from the rippling vdd.
     - ``supply_rejection`` (``psr`` deck); ``benches/blocks/rcomp_taps.sp``

Review of the conveyor revision
-------------------------------

The revision of the conveyor (low-voltage mirror driven by a flipped-follower loop,
degenerated mirror and sinks, X raised for the sinks' room, level shifter as before) was
written down with its budgets and given, with the specification alone, to one reviewer
with no part in it, before it was built. The reviewer worked by hand calculation. Its
findings are V1 to V7 below. The plan's own review of the direction (R10 to R14 in the
revision's plan) is listed after them with the test or run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 5 30 14 30 21

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - V1
     - With a slow-cold NMOS threshold of 0.5 V the follower needs about 0.6 V of Vgs, so
       g sits near 0.87 V at 1.08 V and leaves 0.21 V for the level shifter's source and
       cascode, which then run in triode and pass the supply to X.
     - blocks supply rejection and the input resistance at 1.08 V
     - The simulated Vgs of the follower is 0.41 V at ss_cold (g at 0.64 V), so the
       cascode was kept, on its own bias line pl, and both devices were widened. They
       are saturated at every corner, with small margins at the 1.08 V corners.
     - ``saturation_margin`` (the op bench covers xlss and xlsc); ``supply_rejection``
   * - V2
     - The mirror loop's pole near 0.8 GHz and the photodiode form a pole pair with the
       Rcomp loop; at 1/gm near 150 Ohm and Rin of 20 Ohm the damping gives about 40
       degrees.
     - blocks rcomp_phase_margin at the lowest Rin
     - The X branch stays at 0.65 mA at tt (1/gm near 75 Ohm). A version at 25% less
       current was simulated and dropped because its input-loop margin fell to 56
       degrees. The trimmed margin is 59.2 degrees at worst; at code 15 on a fast die it
       is 48.9 degrees.
     - ``rcomp_phase_margin`` at every corner and 20 samples; ``make codes`` (every code)
   * - V3
     - One rppd ratio cannot give both the ss_cold and the ss_hot stack rows: either mx
       is in triode at ss_cold or the ss_hot stack needs 0.165 V more than the supply.
     - breaks the 50 mV rule and the mirror ratio
     - n is set by a dense diode's extra overdrive over mcg's and a short rppd, so the
       drop below vdd follows mx's Vdsat rather than the core current; the 50 mV target
       is still not reached at the 1.08 V corners (Design failures).
     - ``saturation_margin`` at every corner (at least 6.7 mV)
   * - V4
     - pb and pcas follow vdd, so the level shifter cascode's drain junction and overlap
       inject ripple into g (about 21 fF allowed for -53 dB), and mbc injects into ZB.
     - blocks the supply-to-X budget
     - Not fixed. The cascodes were made as small as their headroom allows; supply to X
       is -30 to -35 dB.
     - ``psr.x_gain_db``; ``supply_rejection`` (pending)
   * - V5
     - The X path, the n path and the Z cascode's drain capacitance add in phase to about
       -19 dB, missing the -20 dB row even on the plan's own factors.
     - blocks supply_rejection
     - Not fixed: confirmed by simulation (about 0 dB). The analysis and the attempts are
       in Design failures; the row stays pending.
     - ``supply_rejection`` (pending)
   * - V6
     - The copies carry the loop current Ig too (3.4 Ig), and 0.4 Ig flows in Rcomp with
       no sink.
     - low: power and the X window
     - Ig is one unit of the sink line, about 25 uA at tt; the Z sink is sized for twice
       the X sink plus Ig; the 10 uA in Rcomp moves Y by about 1.5 mV, which the trim
       absorbs.
     - ``power`` (5.94 mW at tt); ``transimpedance`` and ``link`` (output level)
   * - V7
     - Widening the project's x_level window to fit the revision would ease a gate.
     - process
     - The window is kept at 0.18 to 0.26 V; the revision misses it at the fast corners
       by design and the row stands on the pending list. The saturation row is what
       guards the headroom.
     - ``x_level`` (pending)
   * - R10
     - A follower cannot drive the low-voltage mirror's gate, so an amplifier closes a
       two-pole loop that must not cut the Rcomp loop's margin.
     - blocks local_loop_phase_margin
     - The loop is a flipped follower (mcg) with its dominant pole at the gate line; no
       compensation capacitor was needed.
     - ``local_loop_phase_margin`` (``loop_local``: mirror and servo); ``rcomp_phase_margin``;
       ``make codes``
   * - R11
     - The level shifter's branch has the least room at 1.08 V.
     - blocks the saturation row at ss_cold and ss_hot
     - as V1
     - ``saturation_margin`` over the level shifter's branch
   * - R12
     - Noise outside the four sources (level shifter, its source, the sink line, string
       and switches) was not budgeted.
     - blocks noise at ff_hot
     - sink line and pb, pz filtered at 0.3 MHz; contributions recorded by device
     - ``noise``; ``make noise-contrib`` (ff_hot, recorded)
   * - R13
     - Supply to X at most -53 dB and at most 12 fF to ground on each vdd-following node
       of the copied branch.
     - blocks supply_rejection
     - n's ground capacitance was cut by a narrow X cascode; the budget is not met (V4, V5)
     - ``psr.x_gain_db`` printed by the psr bench; ``supply_rejection`` (pending)
   * - R14
     - A range widened for spare codes lets the top code make Re(Zin) negative on a fast
       die.
     - breaks Re(Zin) positive at every code
     - the range was resized to 94 to 182 Ohm after the revision; the top code at ff_hot
       is in the recorded sweep
     - ``make codes`` (lowest Re(Zin) at every corner)

Review of the second revision
-----------------------------

The second revision replaces the PMOS signal mirror by a folded, ground-referred one: a
constant PMOS fold source feeds the follower's drain m, the follower's current is taken
out of m by a regulated NMOS mirror, and every PMOS source whose current reaches Z has a
scaled twin on the same gate line that takes the same current back out at Z. Its text,
with the budgets, was given with the specification alone to one reviewer with no part in
it, before the revision was built. The reviewer worked by hand calculation, without a
simulator. Its findings are V8 to V16. The plan's own review of the direction (R15 to
R19) follows them, each with the test or run that covers it.

The revision was built from that text with these differences, which were not reviewed
again: m is held at Z's level by a replica of the TIA's input device (the rn line) rather
than at a fixed 0.5 V; the mirror loop's drive node gd sits about 0.15 V above the mirror
gates through 5.5 kOhm with a MIM across it, which one sink unit's current sets; the
loop's own source is four units of the pf line; the level shifter keeps a small cascode
on a vdd-referred line; vref is made from the sink line and a core copy's rppd drop; and
the Z sink twin carries a quarter unit more.

.. list-table::
   :header-rows: 1
   :widths: 5 30 14 30 21

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - V8
     - The signal and the ZB current pass through the NMOS mirror loop, whose crossover is
       at most 1/(2 pi Ri C_gn): 133 MHz for 800 Ohm and 1.5 pF, so the bandwidth falls to
       about 110 MHz and the Rcomp path loses 37 to 43 degrees at 100 MHz.
     - blocks bandwidth and rcomp_phase_margin
     - The mirror devices are 0.3 um long with 0.1 to 0.2 V of degeneration and no
       capacitor on their gates. The loop crosses at 105 to 160 MHz (scratch ``loop_local`` runs,
       schematic); in the sign-off run its margin is at least 67.2 degrees, the bandwidth
       116 to 155 MHz and the Rcomp loop's margin 70.9 to 83.5 degrees. The 1 GHz mirror
       was not reached, so the twins cancel poorly near 100 MHz (V13).
     - ``bandwidth``; ``rcomp_phase_margin``; ``local_loop_phase_margin`` (``loop_local``)
   * - V9
     - The loop's PMOS source on the pf line, with its 0.3 V drop, sits in triode at
       every corner, so its current follows vdd uncancelled.
     - blocks supply rejection
     - The unit's drop was cut to about 0.2 V at tt and the mirror gates sit lower, so the
       source is saturated at every corner. It stays a pf unit, because its twin at Z must
       match it. Its margin at ff_hot is about 10 mV (scratch ``op`` runs).
     - ``saturation_margin`` (the op bench replays xpcg); ``dark_current``
   * - V10
     - With an NMOS threshold of 0.35 to 0.45 V, g would sit at 0.73 to 0.87 V and leave
       the level shifter's source no room at 1.08 V.
     - blocks the input rows and start-up
     - The simulated follower Vgs is 0.25 to 0.36 V, so g sits at 0.46 to 0.60 V
       (scratch ``op`` runs). X is held at 0.21 to 0.27 V, the level shifter's source is a long device under a small
       cascode whose gate follows vdd, and every device of that branch is saturated.
     - ``saturation_margin``; ``x_level``; ``startup``
   * - V11
     - X moves up while the text keeps the servo's reference; either the X sink loses
       its room or the level shifter's current doubles.
     - medium: headroom or power
     - vref was rebuilt from the sink line's diode voltage and a core copy's rppd drop, so
       X follows the sink's need over temperature; the level shifter was widened to 200 um
       for 0.3 mA at tt.
     - ``x_level``; ``power``
   * - V12
     - The Z twin and the ZB twin have too little room at ss_cold, and the ZB copy was
       drawn without degeneration.
     - medium: dark current and the Rcomp current
     - m and Z sit at the TIA input level (0.42 to 0.53 V), the pf drop is about 0.2 V,
       and the ZB copy has its own rppd at the mirror's drop.
     - ``saturation_margin``; ``dark_current``
   * - V13
     - The mirror's phase at 100 MHz leaves 20 to 60% of the twinned current, the fold
       source's capacitance injects into m, the level shifter's source into g, and ZB
       ripple reaches X through Y with a weight of 0.71: the sum misses -20 dB.
     - blocks supply rejection
     - Not fixed. Supply rejection is -10.9 to -5.8 dB in the sign-off run. The supply
       paths are recorded block by block; the analysis is in Design failures.
     - ``supply_rejection`` (pending); ``psr.x_gain_db``; ``make psr-paths``
   * - V14
     - Three pairs at 1% each give a sigma of 23 uA of dark current, about 49 uA at the
       worst of 20 seeds.
     - medium: dark current and output swing
     - The pairs take their ratios from rppd drops, and m sits at Z's level so the drains
       match. Over 20 samples at each corner the dark current spans -19.5 to +15.8 uA in the
       sign-off run.
     - ``dark_current`` (own row, 20 samples at every corner)
   * - V15
     - The noise budget leaves out the loop's source and underrates the fold source and
       the Z side: 17.4 pA against 17.
     - low
     - Measured, not met at the hot corners: 20.1 at ss_hot and 22.0 pA/rtHz at ff_hot in
       the sign-off run. The contributions are recorded by device.
     - ``noise`` (pending); ``make noise-contrib``
   * - V16
     - The branch currents add up to 7.1 mW before the loop's current and the generators.
     - medium: power
     - The loop's current is four pf units (about 0.1 mA at tt); the macro draws 6.82 mW at
       tt in the sign-off run.
     - ``power``
   * - R15
     - The budget mixed references and let X alone spend the limit.
     - blocks supply rejection
     - Every line of the budget is referred to the photodiode at 3.0 kOhm, with X at most
       -60 dB at 100 MHz.
     - ``psr.x_gain_db``; ``make psr-paths``; ``supply_rejection`` (pending)
   * - R16
     - The TIA's and driver's own supply paths were left out of the budget.
     - blocks supply rejection
     - The sink cascodes of their loads were in triode at ss_hot; their line was lowered.
       Their own paths stay short of the -40 dB line at 100 MHz (recorded supply paths).
     - ``make psr-paths``
   * - R17
     - A diode-connected NMOS mirror input puts X at 0.85 V or more at ss_cold.
     - blocks the saturation budget
     - The mirror input is regulated by the loop (mcg), its drain m at Z's level; X sits
       at 0.21 to 0.27 V.
     - ``saturation_margin``; the op bench's device table
   * - R18
     - Twins do not cancel where their drains sit apart, which also sets the dark current.
     - blocks supply rejection and the dark current
     - m is held at Z's level by a replica of the TIA's input device, so each pair sees
       matched drains.
     - ``dark_current``; ``supply_rejection`` (pending)
   * - R19
     - A lower X current with more Rcomp gain breaks the trim range, the input loop and
       the string's noise.
     - blocks input resistance and noise
     - The follower keeps about 0.6 mA at tt (1/gm near 80 Ohm); every code keeps Re(Zin)
       positive in the recorded 16-code sweep.
     - ``make codes``; ``rcomp_phase_margin``; ``noise``

Review of the third revision
----------------------------

The third revision makes X a flipped voltage follower on a ground-referred NMOS mirror:
one constant PMOS source feeds the follower's drain, the current that the follower does
not pass goes through a level-shift resistor into the mirror's diode, and the X shunt is
the mirror's second input, so the fold source, the Z sink twin and the mirror loop of the
second revision are gone. Its text, with the budgets and a first set of sizes, was given
with the specification alone to one reviewer with no part in it, before the revision was
built. The reviewer worked by hand calculation and ran no simulator. Its findings are T1
to T8. The plan's own review of the direction (R20 to R24) follows them, each with the
test or run that covers it.

The revision was built from that text with these differences, which were not reviewed
again: the level shifter's source has no cascode and is 800 um wide and 0.5 um long over
a 20 um by 4 um rppd; the level shift from d to the mirror's diode is 80 mV at tt; the Z
twin is twice the top source plus one unit; the TIA's input device is 36 um wide and its
feedback resistor 2.1 kOhm; the Z cascode is 0.235 um long; and the PMOS sources' rppd is
27 um long.

.. list-table::
   :header-rows: 1
   :widths: 5 30 14 30 21

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - T1
     - At 105 C and 1.08 V the level shifter's source and its replica have no room once
       the servo raises their current for a slow NMOS follower (sf and fs at the hot end).
     - blocks the saturation row at the crossings
     - The source was widened to 800 um and its rppd shortened, so its Vdsat and drop
       fall at the highest current. The reviewer's alternative, AC coupling the level
       shift, was not taken, because the tester's trim reads a DC chord at X. In the
       crossings run the saturation row is met at every crossing, sf and fs included.
     - ``saturation_margin`` (op bench's device table); ``runs/crossings.md``
   * - T2
     - At ff_hot the Z cascode and the shunt's copy below it share too little room
       between Z (the TIA input level) and vss.
     - blocks the 50 mV budget at ff_hot
     - Z was raised by a narrower TIA input device (36 um) with Rf at 2.1 kOhm, the shunt's
       units carry half the diode's degeneration, and the cascode is 0.235 um long, where
       the halo makes its threshold higher, so the room splits evenly. Both keep at least
       50 mV at the five corners (scratch ``op`` runs, schematic); the crossings keep 16 to
       47 mV at five conditions, listed as pending.
     - ``saturation_margin``; ``dark_current``; ``runs/crossings.md``
   * - T3
     - Two supply paths stay: the level shifter's source drain into g (and so into X
       through the follower), and the top source's drain junction at d.
     - blocks supply rejection
     - Not fixed. X carries -27.6 to -31.4 dB at 100 MHz in the sign-off run, against the
       budget's -60 dB, and it dominates the output. The analysis is in Design failures.
     - ``supply_rejection`` (pending); ``psr.x_gain_db``; ``make psr-paths`` (the X path
       and the rest)
   * - T4
     - The mirror's gate line gl carries about 1.2 mm of gates; with T0 = 3 the boost's
       pole falls near the band and puts a zero in Zin that the input loop cannot take.
     - blocks rcomp_phase_margin
     - T0 was cut to about 1 and the mirror built of 0.15 um units. The input loop keeps at
       least 60.7 degrees at the trimmed code in the sign-off run and at least 56.9
       degrees over 200 samples at ss_cold (``runs/mismatch.md``). The zero of Zin was
       not separated by a bench of its own; see the budget table in Conveyor.
     - ``rcomp_phase_margin``; ``make codes``; ``make mismatch``
   * - T5
     - A lower native rx moves the trimmed codes towards code 0 at the fast corners, and a
       low code could leave Re(Zin) near zero at high frequency.
     - medium: trim range
     - The tester's target is 28 Ohm. The 200-sample record uses codes 5 to 10 at tt and 7
       to 12 at ss_cold, none at either end, and the 16-code sweep keeps Re(Zin) positive at
       every code and corner.
     - ``input_resistance_mismatch``; ``make mismatch``; ``make codes``
   * - T6
     - Opening the boost loop at the mirror's gate line in the loop bench also opens the
       diode, so the bench measures a different loop.
     - medium: the local-loop row measures the wrong loop
     - The shunt's gate has a port of its own (gls), which the level above joins to gl,
       and ``loop_local`` opens the boost there alone. The boost's DC loop gain reads 0.3 to
       0.9 dB in the sign-off run, as T0 near 1 gives.
     - ``local_loop_phase_margin`` (``loop_local``, the boost and the servo)
   * - T7
     - The sources left in the signal path still give about 18 pA/rtHz at ff_hot, over
       the 17 pA/rtHz budget.
     - low: the row is 20
     - Measured: 19.3 pA/rtHz at ff_hot, 14.2 to 18.3 at the other corners, in the
       sign-off run. The row is met; the budget of 17 is not, and is listed as pending.
     - ``noise``; ``make noise-contrib``
   * - T8
     - At ff_cold the transimpedance falls towards the 67 dBOhm budget once the conveyor's
       gain leaks into Z's output conductance.
     - medium: transimpedance budget
     - Rf raised to 2.1 kOhm. The sign-off run reads 67.16 dBOhm at ff_cold.
     - ``transimpedance``
   * - R20
     - A boost loop near the band makes Zin inductive and costs the input loop its
       margin.
     - blocks rcomp_phase_margin
     - T0 near 1 at about 0.37 mA in the follower. The boost's DC loop gain is 0.3 to
       0.9 dB, it crosses at 33 to 74 MHz and keeps 122 to 148 degrees at the five corners
       in the sign-off run (1.1 dB and 83 MHz at most at the crossings). The input loop
       keeps at least 60.7 degrees at the trimmed code in the sign-off run.
     - the input bench; ``make codes`` at ff_cold and ff_hot; ``loop_local``
   * - R21
     - A flipped follower without a level shift sits in triode at ff_hot.
     - blocks the saturation budget
     - The level-shift resistor (80 mV at tt) sits between d and the diode. The follower
       keeps at least 63 mV at the five corners (scratch ``op`` runs, schematic) and 41 mV
       at ff_hot_low.
     - ``saturation_margin``; ``runs/crossings.md`` (ff_hot_low, sf and fs at 105 C)
   * - R22
     - A resistor-loaded drain splits the photocurrent, so the conveyor's gain falls below
       2 and the top source's ripple is left partly uncancelled.
     - blocks transimpedance and the supply budget
     - The resistor carries only the diode's current, and Z receives 2 (If - Isx), which
       does not depend on how the current divides between the diode and the shunt. The
       transimpedance is 67.16 to 68.8 dBOhm in the sign-off run. The conveyor's gain into
       the TIA reads 1.45 to 1.60 at 10 MHz (the model's block runs), because Z's output
       conductance takes the rest.
     - ``transimpedance`` (ac bench at ff_hot and ff_cold); ``make psr-paths``
   * - R23
     - A boost multiplies rx's drift against the string, so Rin at a fixed code moves too
       far between 27 C, 1.2 V and the corners.
     - blocks input_resistance_mismatch at ss_cold
     - T0 is a ratio of two NMOS devices on one gate line (the shunt to the diode), not a
       gm times a resistor: the boost's DC loop gain stays within 0.3 to 0.9 dB over the
       corners. Over 200 samples at ss_cold the trimmed Rin spans 28.6 to 34.9 Ohm. Rin at
       a fixed code still moves about 9 to 10 Ohm from 27 C and 1.2 V to ss_hot, over the
       6 Ohm budget, which is listed as pending.
     - ``make codes``; ``make mismatch``
   * - R24
     - A class-A branch cannot pass more photocurrent than its bias.
     - minor for the stretch row
     - The follower carries about 0.37 mA at tt. The diode's branch, which falls with
       light, carries about 0.18 mA at ss_cold by its level-shift drop (scratch ``op``
       run), above twice the link's 60 uA peak. The compression stretch row is still
       missed at ss_cold.
     - ``runs/compression.md``; ``function`` (link bench) at every corner

Review of the driver's equalizing zero
--------------------------------------

With the third revision built, the bandwidth stayed under its 130 MHz budget at ss_cold
(125.5 MHz with the core extracted), set by the conveyor's current gain. The change puts
a capacitor across the driver's input resistor R2, so that the driver's zero offsets the
conveyor's roll-off, and gives the model's TIA and driver form one zero. Its text, with
the figures of the sign-off run before it and the budgets, was given with the
specification alone to one reviewer with no part in it, before it was built. The
reviewer worked by hand calculation and ran no simulator. Its findings are D1 to D8.
The capacitor was first proposed alone (0.94 pF); the built form adds R2's twin in
series, as D2 asks.

.. list-table::
   :header-rows: 1
   :widths: 5 30 14 30 21

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - D1
     - The zero alone cannot lift the response above its 10 MHz value, so the peaking
       seen rides on a lift already there, and the fast corners, where the zero sits
       lowest against the conveyor's pole, were not run.
     - medium
     - Run at every corner. The peak above the 10 MHz value is 0.3 dB (ff_hot) to
       0.75 dB (ss_cold, near 75 MHz), under 1 dB everywhere (scratch ``ac`` runs at the
       five corners, core extracted); the eye is measured at every corner.
     - ``bandwidth``; ``function`` and ``function_typical`` (link bench); ``make plots``
   * - D2
     - With the capacitor alone the lift keeps rising out of band, to 6 to 8 dB near
       600 to 700 MHz, boosting the TIA's noise and disturbances from the logic.
     - low
     - R2's twin (580 Ohm) in series with the capacitor: the zero sits near 150 MHz and a
       pole at twice it, so the lift stops at 6 dB.
     - ``noise``; ``make noise-contrib``; ``make psr-paths``
   * - D3
     - The driver's loop margin now depends on its source; from a stiff source it would
       lose 18 to 19 degrees.
     - low
     - The loop is measured in place, with the TIA driving it.
     - ``driver_phase_margin`` (``loop_driver``)
   * - D4
     - The TIA's input impedance turns inductive at the fast corners, and it loads Z, so
       the Rcomp loop must be measured again.
     - medium
     - Measured again at every corner and code: at least 60.7 degrees at the trimmed
       code in the sign-off run and 52.2 degrees over the 16-code sweep.
     - ``rcomp_phase_margin``; ``make codes``; ``make mismatch``
   * - D5
     - A fit of magnitude alone cannot tell the zero's sign, and the bandwidth check
       would pass either way.
     - medium
     - The fit is of the complex response, which gives the sign. A test fits a known zero
       in either half plane and finds each with its sign, and every fit still refuses
       poles outside the left half plane.
     - ``tests/test_model.py``; ``model_bandwidth``
   * - D6
     - Ripple at the TIA's output passes the driver about 0.5 dB louder at 100 MHz.
     - medium (the row is already missed)
     - Recorded: the sign-off run reads -6.7 to -1.8 dB against -7.4 to -2.9 dB before the
       change, about 1 dB worse. The supply row stays pending.
     - ``supply_rejection`` (pending); ``make psr-paths``
   * - D7
     - With fast passives the zero moves up and the lift at 135 MHz falls, so ss_cold
       keeps only about 2% over the budget.
     - low
     - The crossings run holds ss_cold with fast passives.
     - ``runs/crossings.md`` (ss_cold_passive_bcs)
   * - D8
     - If the noise were referred by the 10 MHz gain, the lift at 50 MHz would read as
       noise at ff_hot.
     - low
     - The noise bench refers the output noise by the transfer at 50 MHz itself (ngspice's
       input-referred noise), so the lift cancels.
     - ``noise``
