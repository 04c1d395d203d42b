Conveyor
========

The conveyor holds the photodiode's node X at a fixed voltage and copies the diode's
current into the TIA. Since its second revision the copied current never passes through
a PMOS device: the follower's drain current is folded at a regulated node m and taken
out by an NMOS mirror referred to vss, and the supply side holds only constant PMOS
sources. Every PMOS source whose current reaches Z has a scaled twin on the same gate
line, at the same degeneration drop, that takes the same current back out at Z, so its
drift, noise-free bias error and supply ripple cancel there. This section describes the
conveyor as built; the text that was reviewed before it was built is summarised in the
design review, with what the review found and how each finding is covered.

Topology
--------

::

   vdd ─Rf─ xpf (pf, 28 units) ──────────┬── m ──(xfx, gate g)── X ── xsx ─Rs─ vss
                                         │       (26 sink units)
                              xmi (gate gl, 10 units) ─Ri─ vss
   mirror loop:  vdd ─ xpcg (pf, 4 units) ── gd ──(xmcg, gate rn, source m)
                 gd ─ 5.5 kOhm ∥ 5 pF ── gl ;  xir (one sink unit) from gl to vss

   Z:   vdd ─ xpz (pf, 64 units: twice xpf and xpcg) ── Z
        Z ── xmz (gl, 20 units: twice xmi) ─Ri/2─ vss
        Z ── xcz (gate gf) ── xsz (54.25 sink units: twice xsx and xir, plus a quarter) ─ vss
   ZB:  vdd ─ xpb (pf, 14 units: 0.4 of xpf and xpcg, plus one) ── W
        W ── xmb (gl, 4 units) ─ vss ;  W ── xfb (common gate, gate vss, well W) ── ZB

   level shifter: vdd ─ xlss (plsf) ── lsm ── xlsc (pl, follows vdd) ── g ── xls (gate Y, well g) ── vss

The conveyor is two cells. ``ccii`` holds the signal path and the mirror loop and is the
drawn part of the core. ``ccbias`` holds the lines that bias it (the sink line, vref, pf,
rn and pl, the Z cascode's gate filter) and the level-shift servo with its replica.

Currents, with If the follower's current, Isx the X sink's, IF the fold source's, Icg the
loop source's, Ir the sink unit under the gates and Ipd the photocurrent drawn out of X:

- At X, If = Isx + Ipd.
- At m, xmi carries IF + Icg - Ir - If. In the dark that is about 0.2 mA at tt; it falls
  by Ipd, so it must stay above the largest photocurrent.
- At Z, the twin delivers 2 (IF + Icg), the copy takes 2 (IF + Icg - Ir - If) and the
  sink twin 2 (Isx + Ir), so 2 Ipd flows into the TIA and, but for the pairs' errors,
  nothing in the dark.
- At W, the twin delivers 0.4 (IF + Icg) + one unit and the copy takes 0.4 times xmi's
  current, so the fold xfb passes 0.4 (If + Ir) plus a unit into the string. That is the
  ZB current of the first revision, and it rises with light, so the Rcomp feedback keeps
  its sign. The fold is needed because W must sit near 0.5 V for the copy while the
  string holds ZB near 50 mV.

The pairs' errors set the dark current. Each pair takes its ratio from rppd drops, and m
is held at Z's level, so the twin and xpf, and the copy and xmi, see matched drains.

Bias lines
----------

- Sink line (nsf). A cascoded core copy into one sink unit, a degenerated NMOS diode at
  the sinks' density, filtered at 0.3 MHz. The X sink, the Z sink twin, the unit under
  the gates and the replica's sink are whole numbers of it.
- vref. X is held at vref by the level-shift servo. vref mixes the sink line's diode
  voltage with a core copy's rppd drop, so it rises with temperature about as the X
  sink's degeneration drop does, and stays low at the cold corners, where the level
  shifter's source has the least room. Nothing in it follows vdd.
- pf. One PMOS unit over its rppd drop, fed by a core copy and filtered to vdd through
  18 pF, so that the sources' gate capacitance to their drains does not hold it back
  from vdd. Every PMOS source of the conveyor is a whole number of this unit.
- rn. A small current into a diode at mcg's density stacked on a replica of the TIA's
  input device, so m = rn - Vgs(mcg) sits at Z's level. The PMOS pair that feeds it runs
  in weak inversion, because rn comes within 0.1 V of vdd at ss_cold.
- pl. A PMOS diode at the level shifter cascode's density below an rppd drop, decoupled
  to vdd, so lsm follows vdd and xlss sees no ripple across it.
- Replica and servo. A 1/20 copy of the level shifter and a 1/13 copy of the follower and
  X sink, with its Y at 14% of the sink line's diode voltage; a PMOS-pair amplifier sets
  the level shifter's gate line so that the replica's X equals vref.

Local loops
-----------

Two local loops are closed inside the conveyor: the mirror loop (xmi, xmcg) and the
level-shift servo on its replica. Each is opened by Tian's method at a port between
cells (gld to gl of ``ccii``, plsd to pls of ``ccbias``), with the whole macro around it,
and the worse margin is the figure of the local_loop_phase_margin row. The mirror loop's
dominant pole is the gate line gl, its second the fold node m through mcg's 1/gm; the
5 pF across the 5.5 kOhm between gd and gl keeps that resistor out of the loop. The TIA
and the driver loops are opened the same way, at their input gates. The top level,
``rebcon_core``, carries both sides of every loop on its ports, and the conveyor's Z
output on a port of its own (zc) for the dark-current probe; ``rebcon`` closes them all.

Budgets and what was measured
-----------------------------

The budget of the second revision is referred to the photodiode at the macro's
3.0 kOhm: 17 uA/V of supply-driven current from 1 to 100 MHz, about 50 mV/V at the
output and 6 dB under the specification's row. X may carry at most -60 dB at 100 MHz
(its ripple reaches the TIA through the photodiode's 10 pF), the conveyor's currents into
Z at most 3.7 uA/V referred to X, and the TIA and the driver at most -40 dB each on
their own supply pins. Noise is budgeted at ff_hot at 17 pA/rtHz.

The measured column comes from ``signoff run signoff/rebcon.toml`` on 2026-12-24 with ccii
and rcomp as extracted and the other cells as schematics, unless it names another run.

.. list-table::
   :header-rows: 1

   * - item
     - budget
     - measured
   * - supply to X at 100 MHz
     - at most -60 dB
     - -34 to -41 dB (``psr.x_gain_db``), not met
   * - conveyor currents into Z, TIA and driver paths
     - 3.7 uA/V referred to X; -40 dB on each own pin
     - supply path by path in ``runs/psr_paths.md`` (``make psr-paths``); the TIA and the
       driver give -26 to -31 dB at 100 MHz, not met
   * - supply rejection, 1 to 100 MHz
     - -26 dB at every corner
     - -10.9 (ff_cold) to -5.8 dB (ss_hot), not met
   * - noise at 50 MHz
     - 17 pA/rtHz at ff_hot
     - 22.0 pA/rtHz at ff_hot, 20.1 at ss_hot, 18.6 at tt (``noise`` bench); breakdown by
       device in the recorded noise contributions at ff_hot
   * - dark current into the TIA
     - under 20 uA at every corner and over 20 samples
     - -19.5 to +15.8 uA over the five corners and 20 samples (``op`` bench)
   * - saturation margin, every conveyor device
     - at least 50 mV at every corner
     - at least 1.7 mV (ff_hot) and 2.3 mV (ss_cold), 9 to 68 mV at the other corners; the
       50 mV target is not reached
   * - X level
     - a window of 80 mV, 0.20 to 0.28 V
     - 0.209 (ff_cold) to 0.268 V (ss_hot)
   * - mirror loop phase margin
     - 60 degrees at the worst corner
     - 67.2 degrees at ss_cold (``loop_local``, the worse of the mirror loop and the servo)
   * - input loop (Rcomp) phase margin
     - 58 degrees at the worst code and corner
     - 70.9 degrees at the trimmed code (ss_cold); at least 60.3 degrees at every code in
       the recorded 16-code sweep (schematic)
   * - power at tt
     - at most 7 mW
     - 6.82 mW (``power`` bench)
   * - trim range
     - process spread and mismatch inside the codes, Re(Zin) positive at every code
     - taps from 94 to 182 Ohm in 5.9 Ohm steps; the tester's codes and the spread of 200
       samples are in the recorded mismatch run; Re(Zin) positive at every code and corner
       in the 16-code sweep

The tester's target moved from 25 to 20.5 Ohm. The chord at 27 C and 1.2 V reads about
6 Ohm below the 10 MHz value at tt, and the slow cold corner drifts about 14 Ohm above
it, so 20.5 Ohm keeps the trimmed spread, mismatch samples included, inside the 20 to
40 Ohm window (24.7 to 38.7 Ohm in the sign-off run).

History
-------

The first cut stacked the X sink, the follower, its cascode and a diode-connected PMOS
mirror at 1.08 V and had no room. The first revision took the mirror's threshold out of
the stack with a low-voltage PMOS mirror held by a flipped-follower loop, and spent the
room on degeneration. It met every row but supply rejection and noise: the mirror's gate
line, its branch node and its copies' drains all followed vdd, so the output depended on
large unlike currents cancelling (-0.5 dB at tt, +2.0 dB at ss_hot), and its 0.13 um
copies gave 31 to 213 uA of dark current. Design failures keeps the attempts of both
revisions.
