Conveyor
========

The conveyor holds the photodiode's node X at a fixed voltage and copies the diode's
current into the TIA. Since its third revision X is a flipped voltage follower: the
follower's drain d is fed by one constant PMOS source, and the current that the follower
does not pass goes through a small level-shift resistor into an NMOS diode whose gate line
gl also drives the X shunt. The shunt is the mirror's second input, so the photocurrent
is copied by NMOS devices referred to vss and passes through no fold, no sink twin and no
loop other than the follower's own. Every PMOS source whose current reaches Z has a
scaled twin on the same gate line, at the same degeneration drop, that takes the same
current back out at Z. This section describes the conveyor as built. The text that was
reviewed before it was built is summarised in the design review, with what the review
found and how each finding is covered.

Topology
--------

::

   vdd ─Rpt─ xpt (pf, 24 units) ── d ──(xfx, gate g)── X ── xsx (gate gls = gl) ─Rsx─ vss
                                   │
                                  Rsh (80 mV at tt)
                                   │
                                   gl ── xmd (diode) ─Rmd─ vss

   Z:   vdd ─Rpz─ xpz (pf, 49 units: twice xpt plus one) ── Z
        Z ── xmz (gl, twice xmd) ─Rmz─ vss
        Z ── xczs (gate gf) ── dzs ── xmzs (gl, twice xsx) ─Rmzs─ vss
   ZB:  vdd ─Rpb─ xpb (pf, 18 units: 0.42 of xpt plus 8) ── W
        W ── xmb, xmbs (gl, 0.42 of xmd and xsx) ─ vss
        W ── xfb (common gate, gate vss, own well at W) ── ZB

   level shifter: vdd ─Rls─ xlss (plsf) ── g ── xls (gate Y, own well at g) ── vss

The conveyor is two cells. ``ccii`` holds the signal path and is the drawn part of the
core. ``ccbias`` holds the lines that bias it (the sink line, vref, pf, the cascode's gate
filter gf) and the level-shift servo with its replica.

Currents, with It the top source's, If the follower's, Id the diode's, Isx the shunt's and
Ipd the photocurrent drawn out of X:

- At d, It = If + Id. At X, If = Isx + Ipd.
- A rise of Ipd lifts If, so less current reaches the diode, gl falls and the shunt
  takes less. That is the boost loop. Its gain T0 = gm(xsx)/gm(xmd) is about 1, so rx is
  about half the follower's own 1/gm. Extrapolating the 16-code sweep at tt to a zero tap
  gives about 70 Ohm.
- At Z, the twin delivers 2 It plus one unit, the diode's copy takes 2 Id and the shunt's
  copy 2 Isx. What is left is 2 (If - Isx) = 2 Ipd plus one unit, and the unit takes out
  the copies' mean offset (about 25 uA at tt). The result does not depend on how the
  current divides between the diode and the shunt, so the loop sets no gain error at low
  frequency. At high frequency the copies follow gl, whose pole (the diode's and the
  shunt's gm over the gate line's capacitance) is one of the two poles of the conveyor's
  current gain; Z, on the TIA's input impedance, is the other.
- At W, the twin delivers 0.42 It plus 8 units and the copies take 0.42 (Id + Isx), so
  xfb passes 0.42 Ipd plus 8 units into the string. It rises with light, so the Rcomp
  feedback keeps its sign. The fold is needed because W must sit near 0.5 V for the
  copies while the string holds ZB near 50 mV.

The shunt and its copies sit at X's level and the diode and its copy at gl's. The Z copy
of the shunt therefore has a cascode (xczs) whose gate is g filtered (gf), so dzs sits at
X, and the 0.15 um copies see the drain voltage of the device they copy.

The level shift Rsh is needed because a flipped follower's Vds is the diode's Vgs less
the shunt's Vds. Without it the follower sits in triode at ff_hot. It carries only the
diode's current, so the photocurrent does not split across it.

Bias lines
----------

- Sink line (nsf). A cascoded core copy into one sink unit, a degenerated NMOS diode,
  filtered at 0.3 MHz. It feeds the replica's sink, and its diode voltage goes into vref.
  No sink in the signal path uses it: the mirror's gates carry their own diode.
- vref. X is held at vref by the level-shift servo. vref mixes a core copy's rppd drop,
  the sink line's diode voltage and vdd, so X rises with temperature as the shunt's
  degeneration drop and Vdsat do, and sits higher at 1.32 V, where the copies have room.
- pf. One PMOS unit (18.4 um, 0.3 um long) over a 27 um rppd, fed by an NMOS sink on the
  bias cell's nsink line and filtered to vdd at 0.3 MHz, so the line's noise and ripple move every source together
  and the twins cancel them. Every PMOS source of the conveyor is a whole number of it.
- gf. g filtered at 0.5 MHz for the Z cascode's gate.
- Replica and servo. A 1/20 copy of the level shifter and of the follower, each with the
  main device's finger width, over one sink unit, with its Y at vss. A PMOS-pair
  amplifier sets the level shifter's source gate line (pls) so that the replica's X
  equals vref. The main source takes pls filtered again at about 70 kHz (plsf), so the
  servo's noise stays out of g.

The level shifter's source has no cascode. The servo moves its current from 0.9 mA at
ss_cold to 2.8 mA at ff_hot, and a cascode's gate line could not follow that range at
1.08 V. The source is 0.5 um long for its drain conductance and degenerated by an rppd,
and 38 pF holds plsf to vdd against its gate-drain capacitance.

Local loops
-----------

Two local loops are closed inside the conveyor: the boost loop (xfx, Rsh, xmd, xsx) and
the level-shift servo on its replica. Each is opened by Tian's method at a port between
cells, the boost at the shunt's gate (gls to gl of ``ccii``) and the servo at plsd to pls
of ``ccbias``, with the whole macro around it, and the worse margin is the figure of the
local_loop_phase_margin row. With T0 near 1 the boost's DC loop gain is 0.3 to 0.9 dB,
so its margin is large (122 to 148 degrees in the sign-off run). The TIA and the driver
loops are opened the same way, at their input gates. The top level, ``rebcon_core``, carries both sides of every
loop on its ports, and the conveyor's Z output on a port of its own (zc) for the
dark-current probe; ``rebcon`` closes them all.

Budgets and what was measured
-----------------------------

The supply budget of the second revision stands: 17 uA/V of supply-driven current
referred to the photodiode from 1 to 100 MHz, X at most -60 dB at 100 MHz, at most 12 fF
of uncancelled supply-following capacitance at Z, and the TIA and the driver at most
-40 dB each on their own supply pins. The third revision adds the budgets below, at
every corner and crossing.

The measured column comes from ``signoff run signoff/rebcon.toml`` on 2026-12-25 with
ccii and rcomp as extracted and the other cells as schematics, unless it names another
run.

.. list-table::
   :header-rows: 1

   * - item
     - budget
     - measured
   * - supply to X at 100 MHz
     - at most -60 dB
     - -27.6 (ss_hot) to -31.4 dB (``psr.x_gain_db``), not met
   * - uncancelled supply-following capacitance at Z; TIA and driver paths
     - 12 fF at Z; -40 dB on each own pin
     - the X path and the rest split in ``runs/psr_paths.md`` (``make psr-paths``): at 100 MHz the rest is -9.4 dB at tt and -5.4 dB at ss_hot, and the TIA and the driver give -23 and -26 dB at tt, not met
   * - supply rejection, 1 to 100 MHz
     - -26 dB at every corner
     - -6.7 (ff_cold) to -1.8 dB (ss_hot), not met; the driver's zero took about 1 dB of it
   * - noise at 50 MHz
     - 17 pA/rtHz at ff_hot
     - 19.3 pA/rtHz at ff_hot, 14.2 to 18.3 at the other corners (``noise`` bench); breakdown by device in ``runs/noise_ff_hot.md``; the row's 20 is met, the budget is not
   * - saturation margin, every conveyor device
     - at least 50 mV at every corner and crossing
     - at least 50.9 mV (ff_hot) at the five corners; 15.9 to 47.5 mV at five crossings (``runs/crossings.md``, schematic), not met there
   * - bandwidth
     - at least 130 MHz
     - 136.9 MHz at ss_cold, 147.5 at ss_hot, 167 to 190 elsewhere, with the driver's zero near 150 MHz; 125.5 MHz at ss_cold without it
   * - conveyor current gain
     - flat to three times the bandwidth
     - falls 3 dB at 113 MHz at ss_cold and 150 MHz at tt (the model's conveyor block runs), not met; with the driver's zero the band at 1 pF is 197 MHz at tt against 167 at 10 pF (``make plots``)
   * - transimpedance
     - at least 67 dBOhm
     - 67.16 (ff_cold) to 68.8 dBOhm
   * - Zin's zero where the boost runs out
     - 400 MHz or above at the lowest trimmed Rin
     - not measured by a bench of its own; the pending list gives a scratch reading
   * - Rin at a fixed code, from 27 C and 1.2 V
     - moves at most 6 Ohm
     - about 9 to 10 Ohm up at ss_hot and 6 Ohm down at ff_cold, not met; the trimmed rows hold with the target at 28 Ohm
   * - trimmed Rin, 200 samples at tt and ss_cold
     - inside 20 to 40 Ohm with a spare code at each end
     - 27.3 to 29.5 Ohm at tt (codes 5 to 10) and 28.6 to 34.9 Ohm at ss_cold (codes 7 to 12), ``runs/mismatch.md``, schematic
   * - branch carrying the photocurrent
     - 0.3 mA at tt, twice the link's 60 uA peak at ss_cold
     - the follower carries about 0.37 mA at tt; the diode's branch, which falls with light, about 0.18 mA at ss_cold (rppd drops of scratch ``op`` runs)
   * - dark current into the TIA
     - under 20 uA over 20 samples at every corner
     - -13.8 to +29.7 uA, 5 of 100 samples outside, all at the fast corners (``op`` bench), not met
   * - X level
     - a window of 80 mV, 0.20 to 0.28 V
     - 0.257 (ss_cold) to 0.376 V (ff_hot), missed at tt, ss_hot and ff_hot: X rises with
       temperature and supply by design, over 119 mV
   * - boost loop and level-shift servo phase margin
     - at least 55 degrees
     - 86.2 degrees at ff_cold (``loop_local``, the worse of the two; the boost alone keeps more than 100 degrees)
   * - input loop (Rcomp) phase margin
     - at least 55 degrees at every code
     - 60.7 degrees at the trimmed code (ss_cold); at least 52.2 degrees over the 16-code sweep (ff_cold, code 15, ``runs/codes.md``, schematic), where code 15 lies below the window
   * - power at tt
     - at most 7 mW
     - 6.87 mW (``power`` bench)

The tester's target is 28 Ohm. A trimmed die drifts about 10 Ohm up at ss_hot and 5 Ohm
down at ff_cold, so the target sits below the window's centre.

History
-------

The first cut stacked the X sink, the follower, its cascode and a diode-connected PMOS
mirror at 1.08 V and had no room. The first revision took the mirror's threshold out of
the stack with a low-voltage PMOS mirror held by a flipped-follower loop. Its mirror's
gate line and copies followed vdd, so supply rejection rested on large unlike currents
cancelling. The second revision folded the follower's current at a node m into a
ground-referred NMOS mirror held by a loop, and gave every PMOS source a twin at Z. It
met the dark current, but its X current passed through four degenerated sources in the
signal path (the X sink, the fold source, the Z twin and the Z sink twin) and through the
mirror loop, which crossed at 105 to 160 MHz. The third revision makes the X shunt the
mirror's own input. The fold source, the Z sink twin and the mirror loop are gone, and the
follower carries about 0.37 mA at tt instead of 0.6 mA (from the rppd drops of a scratch
``op`` run at tt). Design failures keeps the attempts of every revision.
