Conveyor revision
=================

The first cut of the conveyor stacked the X sink, the follower, its cascode and a
diode-connected PMOS mirror with its own cascode between vdd and ground. At 1.08 V
that left no room: the saturation margin was negative at both hot corners, every
current source in the signal path ran at a low overdrive (78% of the noise power at
ss_hot came from the mirror diode, the X sink, the Z copy and the Z sink), and the
follower's current followed vdd at the slow corners, so the trimmed input resistance
drifted. This section describes the revised X stack and the budgets it is built to.

Topology
--------

The mirror's input device no longer carries its own Vsg in the stack. Its gate is
driven by a flipped-voltage-follower loop, so its drain only needs a Vdsat, and the
room this frees goes into source degeneration of the mirror and the sinks.

::

   vdd ──Rm── mx ── n ──(xcx, gate ncx)── dx ──(xfx, gate g)── X ── xsx ──Rs── vss
               │gate gl   │
               │          └── mcg (PMOS, gate pb) ── gl ── sink Ig (nsink line)
               │
   vdd ──Rm/2── mz ──(mzc, gate pb)── Z        (kz = 2)
   vdd ──Rm/0.4─ mb ──(mbc, gate pb)── ZB      (kb = 0.4)

   vdd ── xlss ── xlsc (gate pcas) ── g ── xls (PMOS follower, gate Y) ── vss

- X branch, top to bottom: a rppd degeneration resistor Rm from vdd, the PMOS mirror
  input mx (gate on the line gl), the branch node n, the NMOS cascode xcx (gate ncx,
  referred to vss, as before), the NMOS follower xfx (gate g), X, the NMOS sink xsx
  (gate on the nsink line) and a rppd degeneration resistor Rs to vss.
- Mirror loop: a PMOS common-gate device mcg has its source on n, its gate on a new
  line pb and its drain on gl, where an NMOS sink draws Ig (about 60 uA at tt). If n
  rises, mcg conducts more, gl rises and mx conducts less, so n is held at
  pb + Vsg(mcg) and mx's current is the X branch current plus Ig. The loop has its
  dominant pole at gl (the gates of mx, mz and mb) and its second pole at n, which
  is a low-impedance node (1/gm of mcg).
- Copies: mz (twice mx) and mb (0.4 times mx) share gl, each with a degeneration
  resistor scaled from Rm. Their PMOS cascodes mzc and mbc take the gate line pb and
  run at mcg's current density, so the copies' drains sit at n's voltage and every
  mirror device has the same Vds.
- Z sink: two times the X sink with Rs/2, under the existing cascode whose filtered
  gate follows g, so its drain sits at X; one more NMOS sink removes the copied 2 Ig.
- pb is made inside the conveyor: a rppd resistor from vdd carrying a core-line
  current into a PMOS diode at mcg's density. n then sits one rppd drop below vdd,
  which holds Vds(mx) at its Vdsat plus margin with the degeneration drop added, over
  the corners, because both drops are a constant-gm current in a rppd resistor. pb is
  decoupled to vdd by a MIM capacitor, like pcas, so n follows vdd.
- Level shifter: as in the first cut (PMOS follower from Y to g, its current source a
  PMOS with a PMOS cascode on pcas, the level-shift servo on a replica holding
  X - Y at vref). The devices are made wider for a lower Vdsat, and the current rises
  from 0.4 to about 0.5 mA for a larger gm. vref is raised so that X sits near
  0.28 V, which gives the degenerated sink its room.

Budgets
-------

Design targets, each checked at the corner named, at the trimmed code.

.. list-table::
   :header-rows: 1

   * - item
     - budget
     - reason
   * - X stack at ss_hot (1.08 V, the tightest, since the constant-gm current is
       largest there among the 1.08 V corners)
     - X 0.30, follower 0.18, cascode 0.18, mx 0.22, Rm 0.18 V; 0.02 V spare
     - every conveyor device keeps 50 mV of saturation margin
   * - X stack at ss_cold
     - X 0.27, follower 0.15, cascode 0.15, mx 0.18, Rm 0.08 V; 0.25 V spare
     - the level shifter's branch is tightest here: g = X + Vgs(xfx) = 0.68 V leaves
       0.40 V for xlss and xlsc, about 0.15 V of Vdsat each and 50 mV margin each
   * - X level
     - 0.25 to 0.34 V over the corners
     - the project's own x_level row is widened to this window with the revision
   * - mirror loop phase margin
     - 60 degrees at the worst corner, with no compensation capacitor; if one is
       needed it goes from gl to vdd
     - second pole at n near gm(mcg)/C(n), 2 GHz against a crossing near
       gm(mx)/C(gl), 0.8 GHz
   * - input loop (Rcomp) phase margin
     - 58 degrees on the schematic at the worst code and corner
     - the mirror's closed-loop pole near 0.8 GHz adds lag in the ZB path
   * - ground capacitance of n
     - at most 20 fF (xcx's drain junction, its overlap to ncx and the wire)
     - n follows vdd, so this capacitance draws a ripple current that the copies
       repeat into Z; 20 fF gives about -29 dB at 100 MHz through the transimpedance
   * - supply to X
     - at most -53 dB at 100 MHz, every corner
     - X ripple reaches the output about 18 times at 100 MHz
   * - supply rejection
     - -26 dB at every corner and crossing
     - the crossings were 3 to 6 dB worse than the corners on the first cut
   * - noise at 50 MHz, ff_hot
     - 17 pA/rtHz: mirror input 6, X sink 8, Z copy 4.5, Z sink 5.7, Ig sink 3,
       level shifter and its source 7, follower, string and switches (X node
       voltage) 7, bias lines and TIA 3
     - a degenerated source's noise current approaches 4kT/R, so it no longer grows
       with the constant-gm current at the hot and fast corners
   * - power at tt
     - at most 7 mW
     - the mirror loop and the pb line add about 0.1 mA, the level shifter 0.1 mA
   * - trim range
     - sized after the revision from the process spread and 3 sigma of mismatch,
       with two codes spare at each end and Re(Zin) positive at every code and corner
     - the follower's gm no longer depends on vdd once it has room

Local loops
-----------

Two local loops are closed inside the conveyor: the mirror loop (mx, mcg) and the
level-shift servo on its replica. Each is opened by Tian's method at a port between
cells, with the real loads of the macro around it, and the worse margin is the
figure of the local_loop_phase_margin row.
