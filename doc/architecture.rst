Conveyor revision
=================

The first cut of the conveyor stacked the X sink, the follower, its cascode and a
diode-connected PMOS mirror with its own cascode between vdd and ground. At 1.08 V that
left no room: the saturation margin was negative at both hot corners, every current
source in the signal path ran at a low overdrive (78% of the noise power at ss_hot came
from the mirror diode, the X sink, the Z copy and the Z sink), and the follower's current
followed vdd at the slow corners, so the trimmed input resistance drifted. The revision
takes the mirror's threshold out of the X stack and spends the room on source
degeneration. This section describes the conveyor as built; the text that was reviewed
before it was built is in the design review, with what the review found.

Topology
--------

::

   vdd ──Rm── mx ── n ──(xcx, gate ncx)── dx ──(xfx, gate g)── X ── xsx ──Rs── vss
               │gate gl   │
               │          └── mcg (gate pbf) ── gld ── Ig sink (nsf) ;  gld joined to gl
               │
   vdd ──Rm/2── mz ── dmz ──(mzc, gate pzf)── Z        (kz = 2)
   vdd ──Rm/0.4─ mb ── dmb ──(mbc, gate pzf)── ZB      (kb = 0.4)

   vdd ── xlss (gate plsf) ── lsm ── xlsc (gate pl) ── g ── xls (PMOS follower, gate Y) ── vss

The conveyor is two cells. ``ccii`` holds the signal path and the mirror loop and is the
drawn part of the core; ``ccbias`` holds the lines that bias it (the sink line, pb, pz
and pl, the Z cascode's gate filter) and the level-shift servo with its replica.

- X branch, top to bottom: a rppd degeneration resistor Rm from vdd, the PMOS mirror
  input mx (gate on gl), the branch node n, the NMOS cascode xcx (gate ncx, referred to
  vss), the NMOS follower xfx (gate g), X, the NMOS sink xsx on the sink line nsf and a
  rppd degeneration resistor Rs to vss.
- Mirror loop: a PMOS common-gate device mcg has its source on n, its gate on the
  filtered line pbf and its drain on gld, where a degenerated NMOS sink draws Ig (about
  20 uA at tt). If n rises, mcg conducts more, gl rises and mx conducts less, so n is held
  at pbf + Vsg(mcg). The loop's dominant pole is the gate line gl, its second pole the
  low-impedance node n. gld and gl are separate ports of ``ccii``, joined at the top
  level, so the loop bench opens the loop there.
- Copies: mz (twice mx) and mb (0.4 times mx) share gl, each with its degeneration
  resistor scaled from Rm. Their PMOS cascodes take the line pzf, which was meant to put
  their drains near n, so that the three mirror devices see the same Vds. As built it puts
  them 0.17 V below n at tt and does not follow n over the corners, so mz copies 2.17
  times mx and the conveyor sends 31 to 213 uA of dark current into the TIA (Design
  failures, Behavioural model).
- Z sink: 54 units of the sink line's unit (twice the X sink and the copied Ig), under
  the cascode xcz whose filtered gate follows g, so its drain sits near X.
- Level shifter: a PMOS follower from Y to g in its own n-well, fed by a long PMOS source
  xlss with a cascode xlsc. The servo sets xlss's current from a replica so that
  X - Y equals vref; the replica's Y is a fixed 14% of vref, the dark level of Y.
- Bias lines. The sink line is a core-current copy into a degenerated diode at the sinks'
  density, so every sink carries a fixed multiple of the core current with the same rppd
  drop; it is filtered at 0.3 MHz. pb is a dense PMOS diode below a short rppd, whose
  extra overdrive over mcg's puts n below vdd by about mx's Vdsat. pz does the same for
  the copies' cascodes, with a rppd load, because pz sits near 0.1 V at ss_hot. pl sets
  lsm for the level shifter's cascode. pb and pz are filtered at 0.3 MHz, because their
  noise moves n and the copies' drains.

Budgets and what was measured
-----------------------------

Each budget is checked at the corner named, at the trimmed code. The measured column
comes from ``signoff run signoff/rebcon.toml`` on 2026-12-24, with ccii and rcomp as
extracted and the other cells as schematics, unless it names another run.

.. list-table::
   :header-rows: 1

   * - item
     - budget
     - measured
   * - saturation margin, every conveyor device
     - at least 50 mV at every corner
     - at least 6.7 mV (ss_cold) and 8.0 mV (ss_hot), 20 to 30 mV at the other corners
       (``op`` bench); the 50 mV target is not reached at the 1.08 V corners
   * - X level
     - 0.25 to 0.34 V over the corners
     - 0.226 (ss_cold) to 0.300 V (ff_hot), ``op`` bench
   * - mirror loop phase margin
     - 60 degrees at the worst corner
     - 72.2 degrees at ss_hot, unity gain at 356 to 542 MHz (``loop_local`` bench)
   * - level-shift servo phase margin
     - 60 degrees
     - 81.7 degrees at ss_cold (``loop_local`` bench)
   * - input loop (Rcomp) phase margin
     - 58 degrees on the schematic at the worst code and corner
     - 59.2 degrees at the trimmed code (ss_cold, 20 samples); 48.9 degrees at code 15 at
       ff_cold in the recorded 16-code sweep (schematic), so the worst code misses it
   * - supply to X at 100 MHz
     - at most -53 dB
     - -28.9 (ss_hot) to -34.6 dB (``psr.x_gain_db``), not met
   * - supply rejection, 1 to 100 MHz
     - -26 dB
     - -3.1 to +2.0 dB, not met; see Design failures
   * - noise at 50 MHz
     - 17 pA/rtHz at ff_hot
     - 23.5 pA/rtHz at ff_hot, 20.1 at tt (``noise`` bench); breakdown by device in the
       recorded noise contributions at ff_hot
   * - power at tt
     - at most 7 mW
     - 5.94 mW (``power`` bench)
   * - trim range
     - process spread and 3 sigma of mismatch, two codes spare at each end, Re(Zin)
       positive at every code
     - taps from 94 to 182 Ohm in 5.9 Ohm steps; over 200 samples (schematic) the codes
       span 6 to 10 at tt and 8 to 13 at ss_cold; Re(Zin) positive at every code and
       corner, 5.7 Ohm at the lowest (code 15, ff_hot); the input loop's margin over those samples
       falls to 54.5 degrees at ss_cold, which the locked row does not judge (it runs the
       nominal die)

The tester's target moved from 30 to 25 Ohm. The chord at 27 C and 1.2 V reads about
2 Ohm below the 10 MHz value at tt, and the slow cold corner still drifts about 10 Ohm
above it, so 25 Ohm centres the trimmed spread in the 20 to 40 Ohm window.

Local loops
-----------

Two local loops are closed inside the conveyor: the mirror loop (mx, mcg) and the
level-shift servo on its replica. Each is opened by Tian's method at a port between
cells (gld to gl of ``ccii``, plsd to pls of ``ccbias``), with the whole macro around it,
and the worse margin is the figure of the local_loop_phase_margin row. The TIA and the
driver loops are opened the same way, at their input gates. The top level,
``rebcon_core``, carries both sides of every loop on its ports, and ``rebcon`` closes
them, so the loop benches and the macro share one wiring.
