# rebcon

rebcon is the optical receiver front end of an industrial infrared data-link chip, a hard macro for IHP SG13G2. It takes a 10 pF photodiode and drives a 0.5 pF limiting amplifier with 2 kOhm of transimpedance and at least 100 MHz of bandwidth, from a 1.08 to 1.32 V supply over -40 to 105 C.

The photodiode never sees a gain stage. A class-II current conveyor holds the diode's node (X, the pin `in`) near 0.3 V through a low input impedance and copies the diode current twice into a small shunt-feedback TIA. A dummy copy (ZB) runs into a trimmed rppd string, Rcomp, whose tap drives the conveyor's Y input. That positive feedback pulls the input resistance from the follower's boosted 1/gm (about 70 Ohm at tt) down to about 28 Ohm, which keeps the input pole far above the signal band. The tap is chosen once per die by a tester-style measurement at 27 C and 1.2 V and then holds at every corner.

X is a flipped voltage follower. One constant PMOS source feeds the follower's drain, and the current that the follower does not pass goes through a small level-shift resistor into an NMOS diode, whose gate line also drives the X shunt. The shunt is the mirror's second input, so the copied current never passes through a PMOS device, a fold or a second loop. Each PMOS source whose current reaches Z has a scaled twin on the same gate line that takes the same current back out there, so their bias errors and supply ripple cancel and the conveyor sends little dark current into the TIA. The conveyor and the Rcomp string are drawn by KLayout scripts from the kit's PCells and simulated as extracted; the TIA, driver and bias stay schematics with estimated wire loads. The driver carries a zero near 150 MHz (a capacitor with a resistor in series across its input resistor), which offsets the conveyor's roll-off at the band's edge.

```
 photodiode           +------------------ ccii (drawn) ------------------+
 (bench model)  in    | X  NMOS follower, drain d on the top PMOS source  Z |--- 2 Ipd ---> tia ----> driver ----> out
  10 pF  ------------>| Y  PMOS level shifter                            ZB |--- 0.42 Ipd -+ (CS, Rf)  (CS, R2f/R2, zero)
                      |    d - level shift - NMOS diode; X shunt on its gate |              |
                      |    Z, ZB: PMOS twins, NMOS copies, fold into ZB     |              v
                      +------------------------------------------------------+   rcomp (drawn): 94 to 182 Ohm in 16 taps,
                         ^ Y            ^ bias lines, level-shift servo             switch tree on trim3..trim0
                         |              |
                         +---- tap -----+-- ccbias: sink line, vref, pf, gf, replica servo
 bias: cascoded constant-gm core with start-up; sink, cascode and TIA/driver bias lines
```

## Ports

| port | direction | function |
| --- | --- | --- |
| in | analog input | photodiode cathode, conveyor X, 0.26 to 0.38 V in the dark |
| out | analog output | to the limiting amplifier (0.5 pF), about 0.5 V in the dark, rises with light |
| trim3..trim0 | static inputs | Rcomp code, trim3 the MSB, at vdd and vss levels from the fuse block |
| vdd, vss | supply | 1.08 to 1.32 V, and ground |

The macro holds no logic: the trim pins steer the switch tree directly, with one inverter a bit for the complement, so it has no RTL, no OpenROAD flow and no logic fault.

## Results

Every figure below comes from `signoff run signoff/rebcon.toml`, run on 2026-12-25 on this tree: the conveyor (ccii) and the Rcomp string as extracted from their drawn layouts, ccbias, the TIA, the driver and the bias as schematics with estimated wire loads. signoff labels such a mixed run "on the schematic", since four of its cells are schematics. The trimmed rows run the trim search for each corner and sample first, and the two model rows come from the Verilog-A model fitted from block runs at each corner. Worst corner first, then the range over the five corners. The [datasheet](doc/datasheet.md) gives min, typ and max of each figure with the conditions.

| row | limit | worst | range | status |
| --- | --- | --- | --- | --- |
| bandwidth | at least 100 MHz | 137 MHz (ss_cold) | 137 to 190 | met |
| transimpedance | at least 66 dBOhm | 67.2 dBOhm (ff_cold) | 67.2 to 68.8 | met |
| input resistance after trim | 20 to 40 Ohm | 37.8 Ohm (ss_hot) | 22.6 to 37.8 | met |
| input resistance, 20 mismatch samples | 20 to 40 Ohm | 39.3 Ohm (ss_hot) | 22.2 to 39.3 | met |
| supply rejection, 1 to 100 MHz | at most -20 dB | -1.8 dB (ss_hot) | -6.7 to -1.8 | missed at every corner |
| TIA phase margin | at least 55 deg | 116 deg (ff_cold) | 116 to 123 | met |
| Rcomp loop phase margin | at least 55 deg | 60.7 deg (ss_cold) | 60.7 to 70.8 | met |
| driver phase margin | at least 55 deg | 90.8 deg (tt) | 90.8 to 93.0 | met |
| local loops (boost loop, level-shift servo) | at least 55 deg | 86.2 deg (ff_cold) | 86.2 to 88.5 | met |
| input noise at 50 MHz | at most 20 pA/rtHz | 19.3 pA/rtHz (ff_hot) | 14.2 to 19.3 | met |
| power at tt | at most 8 mW | 6.87 mW | | met |
| link errors, 155 Mb/s PRBS-7 | 0 | 0 | 0 at every corner | met |
| eye opening at tt | at least 70% | 92.6% | | met |
| start-up, 1 us and 100 us ramps | at most 20 us | 8.7 us (ss_hot) | 5.1 to 8.7 | met |
| saturation margin, every conveyor device (own row) | at least 0 | 50.9 mV (ff_hot) | 50.9 to 97.4 mV | met |
| X in the dark (own row) | 0.20 to 0.28 V | 0.376 V (ff_hot) | 0.257 to 0.376 | missed at tt, ss_hot and ff_hot |
| dark current into the TIA, 20 samples (own row) | -20 to 20 uA | 29.7 uA (ff_hot) | -13.8 to 29.7 | missed: 5 of 100 samples, at ff_hot and ff_cold |
| model bandwidth error (model against transistors) | at most 10% | 4.4% (ss_cold) | 2.9 to 4.4 | met |
| 1 dB compression, on the model (stretch) | at least 150 uA | 92 uA (ss_cold) | 92 to 166 | missed at four corners |

The drawn core alone, `signoff run signoff/core.toml` on 2026-12-24 (the driver, changed after it, is not part of that configuration): zero DRC errors and an LVS match for both cells (ccii 40,499 um², rcomp 97,905 um²), the trimmed input resistance with the core extracted and the rest as schematics met at the five corners (22.6 to 37.8 Ohm), our own LU.b and wide-line counts at zero, and the planted layout fault caught. It ends SIGNOFF PASS.

Both planted circuit faults are caught in the same run: the driver's feedback resistor drawn at its input resistor's length fails the transimpedance row, and the Y wire's load estimate entered in picofarads fails the model's bandwidth row, because the block runs that fit the model keep the intended estimate while the whole macro does not. The datasheet (`doc/datasheet.md`) gives the electrical table with min, typ and max, the trim procedure for the tester, the behavioural model and the curves.

Rows still missed, and parts not built yet, stand on the sign-off's pending list with their best figures. The design failures met on the way, with the recorded attempts of each missed row, are in Design failures, the review's findings with the test or run that covers each in Design review, and the conveyor as built, with its budgets, in Conveyor (all under `doc/`). The supply's paths block by block are recorded in `runs/psr_paths.md`.

![transimpedance and input impedance](doc/transimpedance.png)

![drawn conveyor](doc/layout_ccii.png)

The plots come from `make plots` (trimmed at each corner); the datasheet shows the others.

## Running it

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, KLayout, OpenVAF, Python 3 with NumPy and the klayout module, and `signoff`, the sign-off command installed on the project's machines. Only `SIGNOFF PASS` on the last line of `signoff run` means signed off; `SIGNOFF OPEN` means every failure is on the pending list, and anything else is a failure.

| command | what it does |
| --- | --- |
| `make` | the main job: every bench of the configuration at tt through `signoff sim`, with the trim, printing its figures and verdicts |
| `make test` | the pytest tests, the layout, then `signoff run` on each configuration in `signoff/` |
| `make layout` | the GDS of the drawn cells under `build/gds/` (never committed) |
| `make codes` | all 16 codes at every corner, Re(Zin) and input-loop margin, written to `runs/codes.md` |
| `make noise-contrib` | noise contributions by device at ff_hot, written to `runs/noise_ff_hot.md` |
| `make crossings` | the benches at the crossings of the supply, temperature and passive corners, written to `runs/crossings.md` |
| `make mismatch` | 200 trimmed mismatch samples at tt and ss_cold, written to `runs/mismatch.md` |
| `make psr-paths` | the supply on each block's own supply pin alone at 1, 10 and 100 MHz, at tt and ss_hot, written to `runs/psr_paths.md` |
| `make model` | the Verilog-A model compiled by OpenVAF to `build/osdi/rebcon.osdi` |
| `make compression` | compression and linearity on the model at every corner, with the transistors' 1 dB point beside it, written to `runs/compression.md` |
| `make eye15` | a 155 Mb/s PRBS-15 eye on the model at every corner, with the link bench's PRBS-7 on the model and on the transistors, written to `runs/eye_prbs15.md` |
| `make plots` | the datasheet's plots under `doc/`, from fresh runs |

Every run goes through `signoff sim`, so corners, model headers and benches come from the configuration. Both `make` and `make test` install what is missing (pytest, matplotlib and klayout from PyPI, ngspice from Debian).

## Layout of the tree

| path | contents |
| --- | --- |
| `cells/` | one subcircuit a block: ccii (the conveyor's signal path and its boost loop, drawn), ccbias (its bias lines and servo), rcomp (generated by `cells/rcomp.py`, drawn), tia, driver, bias, and the top level rebcon, which only wires them |
| `models/` | the Verilog-A model of the trimmed macro |
| `layout/` | the KLayout scripts that draw ccii and rcomp from the kit's PCells, and the layout picture |
| `benches/` | plain ngspice decks, one a figure; `surround.spice` and `fixture.spice` are the sample netlist that the trim and every trimmed bench share, so a mismatch seed draws the same die in both; `records.toml` holds the crossing corners and the benches of the recorded runs (noise breakdown, supply paths block by block, the model's records, bandwidth against photodiode capacitance, the trim reading's settling) |
| `benches/blocks/` | each block's own bench with its neighbours as loads, run by hand |
| `rebcon/` | the trim procedure, the measurements, the command benches, the model's fit and bench, the own layout-rule measurement, the datasheet's table and plots, and the recorded runs (Python) |
| `tests/` | pytest tests of the trim, the measurements, the model's fit, the datasheet's table, the netlist reader and the rule measurement; `tests/cases/` holds the inputs they use, `tests/faults/` the planted faults |
| `signoff/` | the two sign-off configurations (the macro, and the drawn core alone), the locked limits (copies, never edited) and the pending list |
| `runs/` | recorded longer runs, each saying which command made it |
