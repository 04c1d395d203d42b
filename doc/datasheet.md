# rebcon datasheet

rebcon is the optical receiver front end of an infrared data-link chip, delivered as a hard macro for IHP SG13G2. It takes the current of a photodiode of about 10 pF and drives a limiting amplifier of 0.5 pF with 2 kOhm (66 dBOhm) of transimpedance and more than 100 MHz of bandwidth, from one supply of 1.08 to 1.32 V over -40 to 105 C. It needs no clock and holds no logic. A 4-bit code on static pins, chosen once per die at test, sets its input resistance.

The photodiode drives a class-II current conveyor, not a gain stage. The conveyor holds the diode's node near 0.3 V through an input resistance of 20 to 40 Ohm and copies the diode current, twice over, into a small shunt-feedback TIA. The copy is made by an NMOS mirror referred to ground, whose second input is the shunt that holds the diode's node, and every constant PMOS source whose current reaches the TIA has a matched twin that removes the same current again, so the conveyor sends little current into the TIA in the dark. A dummy copy runs into a trimmed polysilicon string (Rcomp) whose tap feeds the conveyor's Y input, and that positive feedback lowers the input resistance from about 70 Ohm, the follower's 1/gm boosted by the mirror's local loop. An inverting driver behind the TIA sets the polarity (more light, higher output) and drives the load. A capacitor with a resistor in series across the driver's input resistor gives it a zero near 150 MHz, which offsets the conveyor's roll-off at the band's edge.

## Block diagram

```
 photodiode          +------------------ ccii ------------------+
 (off chip)    in    | X  flipped NMOS follower               Z |--- 2 Ipd --> tia ---> driver ---> out
  ------------------>| Y  PMOS level shifter                  ZB |--- 0.42 Ipd -+ (CS, Rf)  (CS, R2f/R2)
                     |    NMOS mirror, PMOS sources and twins   |              |
                     +------------------------------------------+              |
                        ^ Y                                                    v
                        +----------------- tap ------------------ rcomp: 16 taps, 94 to 182 Ohm
                                                                   switch tree on trim3..trim0
 ccbias: the conveyor's bias lines and level-shift servo    bias: constant-gm core with start-up
```

## Ports

| port | direction | function |
| --- | --- | --- |
| in | analog input | photodiode cathode (anode on vss); about 0.26 to 0.38 V in the dark |
| out | analog output | to the limiting amplifier; rises with light; see the electrical table for its dark level |
| trim3..trim0 | static digital inputs | Rcomp code, trim3 the MSB, at vss or vdd levels, from the chip's fuse block |
| vdd | supply | 1.08 to 1.32 V |
| vss | ground | |

## Operating conditions

| condition | min | nominal | max | unit |
| --- | --- | --- | --- | --- |
| supply vdd | 1.08 | 1.2 | 1.32 | V |
| junction temperature | -40 | 27 | 105 | C |
| photodiode capacitance | 1 | 10 | 50 | pF |
| photodiode bond wire | | 10 Ohm, 1 nH | | |
| load on out | | 0.5 | | pF |
| photocurrent, signal | 0 | | see compression | uA |

Every figure below is taken with the bench model of the photodiode: 10 pF in parallel with 10 MOhm, and 10 Ohm and 1 nH of bond wire in series. The bandwidth against other capacitances is plotted below. The supply is fed through 0.1 Ohm.

## Trim procedure

The code is chosen once per die, at 27 C and 1.2 V, and then holds at every supply and temperature. The tester opens the photodiode, forces a current into `in` and reads the voltage there:

| step | what is done |
| --- | --- |
| force | +50 uA, then -50 uA into `in` (the dark point lies between them) |
| read | V(in) at each current, with 50 uV resolution; the chord resistance is the difference over 100 uA |
| search | successive approximation from code 8: a bit is kept while the chord is still above the target, since a higher code gives a lower resistance; then the closer of the final code and the next one up is kept |
| target | 28 Ohm chord, which lands Re(Zin) at 10 MHz near 28 Ohm at tt and inside 20 to 40 Ohm at every corner |
| resolution | one code moves the tap by 5.9 Ohm and Re(Zin) at 10 MHz by 1.4 to 2.0 Ohm (runs/codes.md); the reading resolves 0.5 Ohm |
| time | at most five codes, ten readings; after each forced step V(in) settles within 50 uV in 6 ns (trim_settle, tt, core extracted, 2026-12-24), so the tester's own settling time sets the reading rate |

Over 200 mismatch samples at tt the search chose codes 5 to 10 (73 at code 7), and at ss_cold codes 7 to 12, clear of both ends of the range at both corners (the histogram below and runs/mismatch.md, both on the schematic).

## Electrical characteristics

The figures come from the sign-off run of the macro. Each trimmed figure is measured at the code that the tester's search chose for that die and corner. "Transistors, core extracted" means the conveyor and the Rcomp string as extracted from their drawn layouts, with the TIA, driver, bias and ccbias as schematics carrying estimated wire loads. "Model" means the Verilog-A model below, fitted at that corner.

<!-- electrical table: generated by python3 -m rebcon.datasheet, do not edit by hand -->
From `signoff run signoff/rebcon.toml`, made on 2026-12-25: min and max over the five corners (and the 20 mismatch samples where the row has them), typ at tt.

| parameter | conditions | min | typ | max | unit | from |
| --- | --- | --- | --- | --- | --- | --- |
| transimpedance | 10 MHz, 10 pF photodiode, 0.5 pF load | 67.2 | 68.3 | 68.8 | dBOhm | transistors, core extracted |
| -3 dB bandwidth | against 10 MHz | 137 | 167 | 190 | MHz | transistors, core extracted |
| input resistance, trimmed | Re(Zin) at 10 MHz | 22.6 | 28.3 | 37.8 | Ohm | transistors, core extracted |
| input resistance, 20 mismatch samples | each trimmed on its own | 22.2 |  | 39.3 | Ohm | transistors, core extracted |
| input-referred noise current | 50 MHz | 14.2 | 16.5 | 19.3 | pA/rtHz | transistors, core extracted |
| supply to output gain | largest from 1 to 100 MHz | -6.7 | -3.8 | -1.8 | dB | transistors, core extracted |
| power | dark, tt only | 6.87 | 6.87 | 6.87 | mW | transistors, core extracted |
| eye opening | 155 Mb/s PRBS-7, 10 to 60 uA, tt only | 92.6 | 92.6 | 92.6 | % | transistors, core extracted |
| bit errors | 155 Mb/s PRBS-7, 175 bits | 0 | 0 | 0 |  | transistors, core extracted |
| start-up | after a 1 us or 100 us supply ramp | 5.1 | 6.8 | 8.7 | us | transistors, core extracted |
| TIA loop phase margin |  | 116 | 117 | 123 | deg | transistors, core extracted |
| Rcomp (input) loop phase margin | trimmed code | 61 | 65 | 71 | deg | transistors, core extracted |
| driver loop phase margin |  | 91 | 91 | 93 | deg | transistors, core extracted |
| boost loop and level-shift servo phase margin | the worse of the two | 86 | 87 | 88 | deg | transistors, core extracted |
| in (X) in the dark | mid code | 0.257 | 0.305 | 0.376 | V | transistors, core extracted |
| dark current from the conveyor into the TIA | mid code, 20 mismatch samples | -13.8 |  | 29.7 | uA | transistors, core extracted |
| model bandwidth error | model against transistors, same corner and code | 2.9 | 3.3 | 4.4 | % | model |
| 1 dB compression | DC sweep of photocurrent, 1 uA steps | 92 | 145 | 166 | uA | model |
| output in the dark | TIA block at the conveyor's dark current | 0.569 | 0.595 | 0.617 | V | block runs of the model bench, conveyor extracted |
| output clip level (model) |  | 0.858 | 0.999 | 1.047 | V | block runs of the model bench, conveyor extracted |
| output resistance | 10 MHz | 169 | 223 | 307 | Ohm | block runs of the model bench, conveyor extracted |
| trim code chosen | tester's search at 27 C, 1.2 V | 4 | 7 | 9 |  | transistors, core extracted |
<!-- end of electrical table -->

Supply rejection misses the specification at every corner, and the stretch row for compression is missed at four corners. These stand on the sign-off's pending list with their best figures and the attempts made, which Design failures describes.

## Typical curves

All plots come from `make plots`, run on 2026-12-25, which reruns the benches through `signoff sim` with the core extracted, trimmed at each corner; only the trim histogram is on the schematic.

![transimpedance and input impedance](transimpedance.png)

![input-referred noise](noise.png)

![supply rejection](psr.png)

![eye at tt and at the narrowest corner](eye.png)

In the `make plots` run the eye was narrowest at ss_cold (86.0%), 92.6% open at tt and 89.5 to 96.4% at the other corners, with no bit error at any corner.

The bandwidth against the photodiode's capacitance is taken at tt with the code chosen for 10 pF. In the `make plots` run it reads 197, 167, 102, 87 and 76 MHz at 1, 10, 30, 40 and 50 pF. Below about 5 pF the conveyor's own current gain and the driver's zero, not the input pole, set the band. The source paper's buffer (A Current-Conveyor Based Buffer for High-Bandwidth and Low Input-Impedance Outdoor WOC Applications, Section III-A, Table 1) is a 2 V design and is shown for comparison only.

![bandwidth against photodiode capacitance](bandwidth_photodiode.png)

![trim codes over 200 samples](trim_codes.png)

## Behavioural model

`models/rebcon.va` is a Verilog-A model of the trimmed macro for system simulation. `make model` compiles it with OpenVAF to `build/osdi/rebcon.osdi`, which ngspice loads with `osdi build/osdi/rebcon.osdi` in its start-up file (or `pre_osdi` in a control block). An instance carries the parameters of one die at one corner, here those that the sign-off run of 2026-12-25 fitted at tt (code 7):

```
.model rebcon_fit rebcon
+ vx=0.303616425 vdark=0.595376313 rin=28.0293101 rn=1.14629773e-07
+ d1=8.8639491e-10 d2=6.03106236e-20 ai=-1.56617503 a1=1.59966925e-09
+ a2=4.90609363e-19 a3=6.33882597e-29 zt=1689.53547 c1=1.0805958e-09
+ c2=-2.59155001e-20 b1=8.78530925e-10 b2=8.34522534e-20 b3=1.05667209e-30
+ rout=223.13807 vlo=0.207477296 vhi=0.998853016 klo=0.0720843424 khi=0.0792731828
ndut in out trim0 trim1 trim2 trim3 vdd vss rebcon_fit
```

The model bench (`python3 -m rebcon.model`, bench `model` of the sign-off) writes such a card, `model_card.spice`, into its run folder at each corner. It trims the die as the tester would, runs the conveyor with the TIA as its load and the TIA with the driver, fits the parameters below, and compares the model's bandwidth with that of the transistors in the same fixture at the same code.

| parameter | meaning |
| --- | --- |
| vx | X (the pin `in`) in the dark |
| rin, rn, d1, d2 | input impedance, (rin + rn s)/(1 + d1 s + d2 s^2): the trimmed resistance and its rise where the Rcomp loop runs out of gain |
| ai, a1, a2, a3 | current into the TIA over the current into `in`, ai/(1 + a1 s + a2 s^2 + a3 s^3) |
| zt, c1, c2, b1, b2, b3 | open-circuit transimpedance of the TIA and driver, zt (1 + c1 s + c2 s^2)/(1 + b1 s + b2 s^2 + b3 s^3), c1 mostly from the driver's zero |
| vdark | output in the dark |
| vlo, klo, vhi, khi | clip levels at both ends of the output swing and the width of each bend |
| rout | output resistance at 10 MHz |

The model has no noise, no supply rejection and no dependence on supply or temperature of its own: each corner has its own card. Its clip is fitted from the TIA block, so it leaves out any compression ahead of the TIA. Its trim pins are ports only.

Records too long for CI run on the model: compression and linearity at the five corners (runs/compression.md, `make compression`) and a 155 Mb/s PRBS-15 eye (runs/eye_prbs15.md, `make eye15`), which also compares the model with the transistors on the link bench's PRBS-7 pattern: the two eyes lie within 4.6 points of each other at every corner (ss_cold). The model's 1 dB compression point lies 1 to 16% above the transistors' (runs/compression.md).

## Layout

The conveyor and the Rcomp string are drawn by KLayout scripts from the kit's PCells; the rest of the macro is not drawn yet. The sign-off of the drawn core (signoff/core.toml) finds no DRC error and an LVS match for both cells.

| cell | area |
| --- | --- |
| ccii | 40,499 um² |
| rcomp | 97,905 um² |

![drawn conveyor](layout_ccii.png)

![drawn Rcomp string](layout_rcomp.png)
