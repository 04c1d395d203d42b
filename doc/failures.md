# Design failures

Each entry is a failure met while building the first cut, the two conveyor revisions or the behavioural model, with its cause and what was done. Block benches are under `benches/blocks/`, the whole-macro benches under `benches/`.

## Conveyor and bias

| what failed | cause | fix |
| --- | --- | --- |
| Wide single-finger devices gave a wrong threshold (PMOS 0.67 V against 0.38 V) | single fingers beyond the model's width range | fingers of 10 um or less |
| The level shift X - Y could not come from threshold differences alone (about 0.09 V) | Vsg and Vgs too close at the planned gm | a replica servo sets the level shifter's current so that X - Y equals vref |
| Z carried 27 to 93 uA of dark current into the TIA | the Z sink sat at another Vds than the X sink | NMOS cascode on the Z sink, its gate on a filtered copy of g, so its source sits at X |
| Z ripple coupled back into g | overlap capacitance of the Z cascode with its gate on g | RC filter on that gate |
| pcas too low at the hot and fast corners | a long PMOS diode is dominated by overdrive | diode sized at about five times the cascodes' current density (see below) |
| ncx did not follow the window the X cascode needs | a plain tap of vdd with one short diode | (vdd + Vgs)/2 ladder with a filter |
| The X cascode drove the follower into triode once lengthened | its lower Vgs against the old ncx | ncx retuned |
| The mirror pole sat at 0.45 GHz | gate load on d | mirror length cut from 0.3 to 0.2 um (0.73 GHz) |
| Supply rejection about -15 dB at 1 MHz at tt | the beta multiplier's current followed vdd: xmp3 and xmn2 changed Vds with vdd and the core's positive feedback amplified it; nsink, the TIA and driver sinks, ncx and vref all carried the ripple | cascodes on xmp3 and xmn2, cascoded core copies and sinks, ncx and vref filtered near 100 kHz. At tt, 1 MHz went from -14.6 to -25.7 dB (scratch runs of the `psr` deck at code 10). The 50 to 100 MHz part is the mirror's and stays open |
| The cascoded core did not start: the start-up bench reported out at 0.018 V after the 1 us ramp against 0.479 V at the operating point | pcas is made from the core's own current, so in the dead state it sat at vdd and shut the core's PMOS cascode, cutting the positive feedback that the start-up device relies on | a second start-up device pulls pcas down while su is high. This is the case of a bias that never starts, and the start-up bench caught it |
| The pcas diode could not hold both mirror devices in saturation at every corner (two stacked diodes starved the core sink at ss_cold; a diode with a resistor dropped 1.04 V at ff_hot) | the mirror's Vsg must hold both mx and its cascode, with 16 mV of room at ff_hot, and the constant-gm current is 1.8 times larger there than at tt | one diode at about five times the cascodes' density; ss_hot and ff_hot still show small negative margins, listed as pending |
| Rin drifted from 30 Ohm after trim to 46 to 56 Ohm at ss, 1.08 V | the X follower and its cascode left saturation at 1.08 V (margins -0.025 and +0.036 at ss, 27 C, 1.08 V), which cut gm | follower and cascode widened by 1.5 (lower Vdsat). At ss, 27 C the same code then gives 39 Ohm at 1.08 V against 33 at 1.2 V. Still open at ss_cold and ss_hot |
| The trim range no longer reached 30 Ohm at the fast corners once the follower was widened | rx fell, so the string's feedback was too strong | kb from 0.5 to 0.44 |
| Supply rejection near 0 dB at 100 MHz | the ground capacitance at the mirror's input node d draws a ripple current that the copies repeat twice into Z | a 0.43 pF MIM from vdd into the X cascode's source dx takes the same current back out of the X branch before the mirror sees it (see the recorded attempts) |
| The sink that makes pcas let pcas move against vdd at low frequency (-19.7 dB at ff_hot, 1 MHz, with every other bias line ideal) | the pcas diode's 20 kOhm turns the sink's drain conductance into a voltage, and a cascode on the sink does not fit at the hot corners | the sink lengthened from 0.5 to 2 um |
| The X stack ran out of room at ss_hot (follower margin -0.06 V), so the follower's current followed vdd and Rin rose | the mirror's Vsg sets the top of the stack, and at 105 C its overdrive was 0.24 V | the mirror devices twice as wide: Rin at ss_hot from 47.5 to 36.8 Ohm and supply rejection there from +1.0 to -9.0 dB, with the bandwidth at tt 231 MHz instead of 240 |

## Conveyor revision

Runs named `scratch` are `signoff sim` runs of the project's benches on a scratch copy of the tree with the cell under change, at the corner named.

| what failed | cause | fix |
| --- | --- | --- |
| The mirror loop's pb line sat at 0.03 V and its sink was in triode | an undegenerated NMOS on the degenerated sink line's gate voltage drew 50% more than its share | pb's sink moved to the plain nsink line |
| mcg had no room at ff_hot (-0.19 V) | in a flipped follower Vds(mx) + Vds(mcg) equals Vsg(mx), 0.52 V at ff_hot, and a resistor drop for n grows with the constant-gm current | n set by a dense diode's extra overdrive over mcg's, with only a short rppd, and mcg widened to lower its Vdsat |
| The copies' cascodes could not be biased at ss_hot: their gate had to sit below 0.05 V | the cascodes' Vsg (0.70 V with body effect at 13 uA/um) on top of the mirror's degeneration drop | pz line with a rppd load in place of a sink, and the Z cascode widened to 300 um |
| The level shifter drew 2.2 mA at ff_hot | raising vref for a higher X made the servo raise the level shifter's current to hold X - Y | level shifter narrowed from 100 to 66 um |
| The level shifter's source and cascode fell into triode at ss_hot and passed the supply into g | pcas, made for the mirror, set lsm too high at the hot corners | own line pl for the cascode |
| The replica's X sink had 40 mV less room than the main one at ss_hot | the replica's Y was at vss while the main Y sits 30 to 60 mV up | replica Y at 14% of vref; tying it to the real Y was tried and dropped, because the servo then cancelled the Rcomp feedback at DC and the tester read 69 to 80 Ohm |
| With the X branch 25% lower (less noise), the trim railed at code 15 at both slow corners and the input loop margin fell to 56 degrees | 1/gm of the follower rose with the current | kept at 0.68 mA at tt |
| Supply rejection fell from -20.8 dB (tt) to about 0 dB | the first cut's 0.43 pF feed-forward capacitor cancelled the ground capacitance of the mirror's input node at one corner; without it the copied ripple current returns | not fixed; see the recorded attempts and the pending list |
| After the revision the tester's chord trimmed the slow cold corner to 39.5 Ohm at 10 MHz and the fast dies railed near code 0 | the follower still drifts about 10 Ohm from 27 C, 1.2 V to -40 C, 1.08 V at ss, and rx rose with the revision | target moved to 25 Ohm, string resized to 94 to 182 Ohm in 5.9 Ohm steps |

## Recorded attempts

Each attempt names the run that measured it: `make` at each corner (`python3 -m rebcon.report main CORNER`, schematic, trimmed) or `signoff run signoff/rebcon.toml`.

| row | attempt | change | result |
| --- | --- | --- | --- |
| supply rejection | 1 | the first cut as the blocks were handed back | -3.7 dB at tt, +1.5 dB at ss_hot (`make`) |
| supply rejection | 2 | cascoded bias core, cascoded sinks, ncx and vref filtered near 100 kHz | tt at 1 MHz from -14.6 to -25.7 dB (scratch runs of the `psr` deck at code 10); the maximum, at 100 MHz, unchanged: -4.4 dB at tt (`make`) |
| supply rejection | 3 | 0.43 pF from vdd into X against the mirror's input capacitance | 4 to 11 dB better at 100 MHz at each corner, but not broadband: -9.1 dB at tt, +1.6 dB at ss_hot (`signoff run`) |
| supply rejection | 4 | the same capacitor moved to dx, mirror twice as wide, long pcas sink | tt -21.4, ff_cold -24.6 met; ss_cold -14.1, ff_hot -17.0, ss_hot -9.0 dB (`signoff run`) |
| input resistance | 1 | the first cut as handed back (follower 30 times the core device, kb 0.5) | ss_cold 45, ss_hot 56 Ohm (`make`) |
| input resistance | 2 | follower and its cascode 1.5 times wider, kb 0.44 | ss_cold 58.4, ss_hot 45.1 Ohm (`signoff run`) |
| input resistance | 3 | mirror twice as wide for room in the X stack | ss_hot 36.8 Ohm met, ss_cold 51.9 Ohm (`signoff run`) |
| input resistance | tried, not kept | core devices 1.5 times wider (density of the follower); ncb 0.08 V higher; ncx ladder lowered | the drift from 27 C, 1.2 V to -40 C, 1.08 V at ss stayed 19 to 20.5 Ohm, and the lower ncx cost margin at ss_hot (scratch runs of the `input` and `op` decks at fixed codes) |
| input resistance | 4 | core K from 4 to 8, PMOS cascode on xmp4 too so that xmp3 and xmp4 see the same Vds, kb 0.4, follower replica at the follower's current density, vref 3% higher | the core's gm R at ss_cold from 0.79 to 0.93 of its 27 C value, the drift at ss to -40 C from 20 to 10.4 Ohm: ss_cold 41.9 Ohm, every other corner met (`signoff run`) |
| input resistance | tried, not kept | follower narrowed to 375 and 400 um (closer to the core's density), core 1.5 times wider at K = 8 | drift unchanged at 10.6 to 11.3 Ohm (scratch runs of the `input` deck at code 11) |
| supply rejection | 5 | the K = 8 core with matched PMOS cascodes (attempt 4 of the input resistance) | ss_hot from -9.0 to -13.1 dB, ff_hot -18.1 dB, tt -20.8 dB, ss_cold -14.2 dB (`signoff run`) |
| noise | tried, not kept | rppd sinks in place of the X and Z sink transistors (350 and 175 Ohm) | 24.9 against 24.5 pA/rtHz at tt: the resistor's own noise is no lower at 0.2 V of headroom, and the resistor takes 1.9 dB of transimpedance (scratch runs of the `noise` and `ac` decks at code 8) |
| supply rejection | 6 | the conveyor revision (low-voltage mirror, degenerated sources, no feed-forward capacitor), narrow X cascode, small Z and ZB cascodes | tt -0.5, ss_cold +0.6, ss_hot +2.0, ff_cold -3.1, ff_hot -1.6 dB (`signoff run`, core extracted) |
| supply rejection | tried, not kept | X cascode at 20 um and the level shifter's cascode at 20 um, to cut the capacitance on n and g | -11.4 dB at 100 MHz at tt (a scratch probe run at code 9); not kept, because 20 um cascodes need more gate drive than the bias lines give at 1.08 V, judged from the op bench's device figures and not simulated |
| input resistance | 5 | the conveyor revision, tester's target 25 Ohm, string 94 to 182 Ohm in 5.9 Ohm steps | 24.9 (ff_hot) to 32.6 Ohm (ss_cold), met at every corner; 20 samples 23.9 to 35.1 Ohm (`signoff run`) |
| noise | 1, not kept | the revision's first build: 0.2 V across the sink degeneration, X at 0.32 V | tt 17.9, ss_hot 19.7, ff_hot 21.0 pA/rtHz, but saturation margins of -0.13 to -0.28 V at four corners (scratch runs of the `noise` and `op` benches) |
| noise | 2, not kept | X branch 25% lower, sink degeneration at 0.1 V | tt 19.4, ss_cold 16.7, ss_hot 22.1, ff_cold 17.1, ff_hot 22.6 pA/rtHz, but the trim railed at code 15 at both slow corners and the input loop's margin fell to 56 degrees (scratch runs) |
| noise | 3 | the revision as built: mirror degeneration 0.1 V, sinks 50 mV, filtered pb, pz and sink lines | tt 20.1, ss_cold 17.5, ss_hot 23.0, ff_cold 17.9, ff_hot 23.5 pA/rtHz (`signoff run`, core extracted) |
| saturation margin | 1 | the conveyor revision | at least 6.7 mV at every corner, met (`signoff run`); the 50 mV budget is not reached |
| supply rejection | 7 | the second revision: folded, ground-referred signal mirror, every PMOS source with a twin at Z, m held at Z's level, the level shifter's source under a small cascode on a vdd-referred line, the TIA's and driver's sink cascodes lowered | tt -8.5, ss_cold -8.4, ss_hot -5.8, ff_cold -10.9, ff_hot -9.6 dB (`signoff run`, core extracted) |
| noise | 4 | the second revision: fold source and mirror input at about 0.2 and 0.1 V of degeneration, sinks at about 0.07 V, level shifter at 0.3 mA | tt 18.6, ss_cold 15.6, ss_hot 20.1, ff_cold 17.0, ff_hot 22.0 pA/rtHz (`signoff run`, core extracted) |
| noise | tried, not kept | the second revision with 0.15 V across the sink degeneration and X at 0.30 V | tt 16.9 pA/rtHz, but the X stack had no room at ff_hot and ss_hot (margins down to -0.38 V) (scratch `noise` and `op` runs) |
| saturation margin | 2 | the second revision | at least 1.7 mV (ff_hot), met (`signoff run`); under mismatch a share of the samples at the 1.08 V and ff_hot corners reads a few mV negative (scratch `op` runs with 60 and 140 samples), which the locked rows do not judge |

Supply rejection, analysis. The first revision's output moved with the supply through three paths of about equal weight: X ripple, the PMOS mirror's branch node, and the copies' cascodes, all following vdd, so the output rested on large unlike currents cancelling (attempts 1 to 6). The second revision removes the last two by construction: the copied current runs in NMOS devices referred to vss, and every PMOS source that reaches Z has a twin that takes its ripple back out. It gained 6 to 12 dB at every corner (attempt 7). What is left at 100 MHz, from the recorded supply paths: X still carries -34 to -41 dB, through the level shifter's cascode drain and the string's current, and reaches the output about 18 times; the twins cancel only as well as the mirror follows, and its loop crosses at 105 to 160 MHz, so near half of the twinned ripple is left at 100 MHz; and the TIA and driver carry -26 to -31 dB on their own pins. Meeting -20 dB with the budget's 6 dB needs the mirror loop near 1 GHz, which with the follower's and the fold source's drain capacitance at m (about 0.5 pF) needs 0.3 to 0.5 mA in mcg and its twins, 1.2 to 2 mW more than the budget allows, and the level shifter's capacitance to supply-following nodes under about 10 fF, where its 0.3 mA source and cascode have 20 to 40 fF at 1.08 V. Both point at the same next topology: a level shift and a mirror loop that need no PMOS source on g and m, for example a class-AB X node whose two followers take the signal in push-pull, so that neither the level shifter nor a fold source carries a constant current into the signal path. That change needs its own review.

Noise, analysis. In the second revision the mirror input no longer carries the X branch's current, so its noise fell from the first place to a few pA/rtHz, and tt, ss_cold and ff_cold are met. At the hot corners the X sink with its resistor, the fold source, the Z sink twin and the level shifter lead (recorded noise contributions at ff_hot). A degenerated source's noise current approaches 4kT/R, so only a larger drop lowers it. The X sink has about 0.07 V of drop at tt, bounded at ff_hot by m, which sits at the TIA input level (0.42 V) and leaves the follower and the sink 0.31 V between them; the attempt at 0.15 V of drop met 16.9 pA/rtHz at tt but left no room at the hot corners. The X sink's current itself is fixed by the follower's gm (rx near 80 Ohm, review finding R19).

Before the revision, noise had no kept attempt.

## Second conveyor revision

Runs named `scratch` are `signoff sim --schematic` runs of the project's benches on a scratch copy of the tree with the cells under change, at the corner named.

| what failed | cause | fix |
| --- | --- | --- |
| A PMOS common-gate follower at X, with Y on its gate, gave 1/gm of 100 to 140 Ohm at 0.6 mA and X from 0.38 to 0.54 V over the corners (scratch device runs) | the low-voltage PMOS reaches only about 12 mS of gm at 0.6 mA and its threshold spreads widely | kept the NMOS follower and the level shifter; the fold sits at the follower's drain |
| With the fold through a PMOS common-gate device into an NMOS diode mirror, the native input resistance rose from about 80 to 100 Ohm, so code 15 still read 57 Ohm at tt (scratch `input` runs at codes 0 and 15) | the follower's drain saw 580 to 900 Ohm, and its drain conductance of 0.55 mS fed a third of the signal back | the follower's drain is the node m itself, held low-ohmic by the mirror loop |
| The first mirror loop crossed at 71 MHz and the bandwidth fell to 115 MHz at tt (scratch `loop_local` and `ac` runs) | a 0.6 pF MIM and large mirror gates on gl | no capacitor on the gates, mirror devices 0.3 um long with small area: the loop crosses at 105 to 160 MHz |
| With m held a resistor drop above the replica's X, m - X spread from 0.15 to 0.41 V over the corners and the dark current reached 58 uA at ff_hot (scratch `op` runs) | the drop follows the constant-gm current, and the twins' and copies' drains moved away from Z | m held at Z's level by a replica of the TIA's input device |
| With 0.13 um PMOS sources and NMOS copies the dark current was 27 to 47 uA at ff_hot (scratch `op` runs) | 10 to 30 mV between m and Z moved the short devices' currents by about 1.5 uA/mV | the sources and the mirror at 0.3 um: 14 uA at ff_hot |
| mcg had no room at ss_cold and ss_hot (down to -0.14 V) while the loop's PMOS source was in triode at ff_hot | with its drain on the gates, mcg's Vds is the gates' voltage less m, which shrinks at the slow corners; a resistor drop lifting gd grows at the fast ones | gd 5.5 kOhm above the gates with a MIM across, one sink unit through it, and the pf drop cut to about 0.2 V |
| A core copy's rppd drop as vref put X at 0.13 V at ss_cold and 0.30 V at ff_hot; 0.8 of the sink line's diode voltage left the X sink 20 to 40 mV short at ff_hot (scratch `op` runs) | the first is too strongly PTAT, the second not at all | vref mixes both, X at 0.21 to 0.27 V |
| The level shifter's source, short and without its cascode, carried -25 dB of supply ripple into g from 1 MHz up (scratch node probes of the `psr` deck at tt) | its drain conductance sees the whole ripple across it | a long source under a cascode whose gate follows vdd |
| A cascode gate referred to vss, and then a cascode in a quiet n-well, left X at -28 and -34 dB (scratch `psr` runs at tt) | in both cases lsm did not follow vdd, so xlss saw ripple across it and its large drain junction injected into g | cascode gate on the vdd-referred pl line, well at vdd, cascode small: X at -38 dB at tt |
| Transimpedance fell to 65.8 dBOhm at ff_hot and the mirror loop's gain to 10 dB (scratch `ac` and `loop_local` runs) | the loop's PMOS source sat at the edge of triode at ff_hot, where the pf drop is largest | pf drop cut from about 0.3 to 0.2 V at tt: 67.3 dBOhm |
| The TIA's and driver's own supply paths were flat at -29 and -24 dB from 1 MHz at ss_hot (scratch `psr_paths` runs at ss_hot on the first revision) | their loads' reference sinks had cascodes in triode (ptia and pdrv at 0.31 V, ncs at 0.64 V), so the reference current followed vdd | ncs lowered by about 0.08 V: -34 and -32 dB at 1 MHz (scratch `psr_paths` runs at ss_hot) |
| Five cascoded-load candidates for the TIA and driver improved 100 MHz by 5 to 7 dB but made 1 MHz 2 to 5 dB worse and ss_hot worse overall (scratch `psr_paths` runs) | their cascode lines, from low-gm diodes, did not follow vdd at low frequency | not kept; the loads are as before |

## Third conveyor revision

Runs named `scratch` are `signoff sim` runs of the project's benches on a scratch copy of the tree with the cells under change, at the corner named; `schematic` means every cell as its schematic, `extracted` the conveyor and the string as drawn.

| what failed | cause | fix |
| --- | --- | --- |
| A cascode on the level shifter's source, its gate on a vdd-referred line, left the source or the cascode in triode at one end of the servo's range (scratch `op` runs at the five corners) | the servo sets 0.9 mA at ss_cold and 2.8 mA at ff_hot, and one gate line cannot hold a cascode over that range at 1.08 V | no cascode: the source is 800 um wide and 0.5 um long over a short rppd, and 38 pF holds its gate line to vdd |
| With about 0.5 MOhm (1,000 um of rppd) filtering the level shifter's gate line, the operating point had two solutions and the servo settled on either | the main source's gate leakage through that resistor was comparable to the servo's own error | the filter is 100 um of rppd and 38 pF (about 70 kHz) |
| Operating points of the loop, power and start-up decks failed with KLU ("source stepping failed") while the run went on | ngspice printed the failure and carried on from a wrong point | the failure now stops the run, and those decks use the default solver |
| The loop bench opened the boost loop at the mirror's gate line and so opened the diode with it | the shunt shared the diode's gate line inside the cell | the shunt's gate is a port of its own (gls), which the level above joins to gl |
| The follower sat in triode at ff_hot with its drain on the diode | a flipped follower's Vds is the diode's Vgs less the shunt's Vds | a level shift of 40 mV, then 80 mV at tt, between d and the diode |
| The Z cascode had 47 mV at ff_hot and the Z twin 49 mV at ss_hot, short of the 50 mV budget (scratch `op` runs, schematic) | Z sits at the TIA's input level, which is lowest at ff_hot and highest at ss_hot | the cascode 0.235 um long, where the halo gives it the higher threshold (0.3 um gave 37 mV, 0.2 um left the copy below it 41 mV), and the PMOS sources' rppd 27 um instead of 28: at least 50 mV at the five corners |
| The copies' mean offset sent about 25 uA into the TIA at tt | the 0.15 um copies follow their drain voltage by about 45% per volt, and Z sits above gl | the Z twin is twice the top source plus one unit |
| With 0.94 pF alone across the driver's R2, the model's bandwidth came out 13.6 to 14.1% off the transistors' (scratch `model` runs at ss_cold and ff_cold, core extracted) | the model's TIA and driver form had poles only | the form gains a numerator, fitted from the complex response: 0.5 to 1.4% (same runs) with one zero |
| With one zero the model's fit of the TIA and driver block fell back to two poles and read zt 7% high at tt (1802 Ohm against the block's 1692 at 10 MHz), so the model's compression point fell by about 8% (a `make compression` run, since replaced) | the block also has a far zero in the right half plane (near 6.8 GHz), which the form with one zero and three poles could only follow with a pole outside the allowed range | two zeros (c1, c2): zt 1690 Ohm at tt and the bandwidth 2.9 to 4.4% off the transistors' (scratch `model` runs at tt, ss_cold and ff_hot) |
| With the capacitor alone the driver's lift kept rising out of band, to 6 to 8 dB near 600 to 700 MHz (review finding D2) | nothing stopped the zero's rise below the driver's own poles | R2's twin in series with the capacitor, a pole at twice the zero |

| row | attempt | change | result |
| --- | --- | --- | --- |
| supply rejection | 8 | the third revision: flipped follower on a ground-referred mirror, no fold source, no mirror loop, level shifter's source without cascode | tt -4.8, ss_cold -5.0, ss_hot -2.9, ff_cold -7.4, ff_hot -6.4 dB (`signoff run`, core extracted) |
| supply rejection | 9, not kept | the pf unit's current from a cascoded core copy through a long NMOS pair, so the sources' current does not follow vdd through the unit's sink | -7.5 to -2.6 dB, no change, and the new cascode sat 76 mV into triode at ss_hot (scratch full run, schematic) |
| noise | 5 | the third revision | tt 16.5, ss_cold 14.2, ss_hot 18.3, ff_cold 14.9, ff_hot 19.3 pA/rtHz, met at every corner (`signoff run`, core extracted); the budget of 17 at ff_hot is not met |
| saturation margin | 3 | the third revision, cascode 0.235 um, sources' rppd 27 um | at least 50 mV on every conveyor device at the five corners (scratch `op` runs, schematic); the crossings keep 16 to 47 mV at five conditions (`make crossings`) |
| dark current (own row) | 2 | the third revision as first built, target 28 Ohm | -3 to +14 uA on the nominal die over the corners; 22 of the 100 samples outside 20 uA (scratch full run, schematic) |
| dark current (own row) | 3 | the Z twin at twice plus one unit, cascode 0.235 um, sources' rppd 27 um | 23 of the 100 samples outside 20 uA, -34.9 to +44.0 uA (scratch full run, schematic); 5 of the 100 outside, -13.8 to +29.7 uA, with the core extracted (`signoff run`) |
| dark current (own row) | tried, not kept | attempt 9 of the supply rejection | 14 of the 100 samples outside, -23.6 to +37.2 uA, with the saturation loss above (scratch full run, schematic) |
| input resistance | 6 | the third revision, tester's target 28 Ohm | 22.6 (ff_cold) to 37.8 Ohm (ss_hot), 20 samples 22.2 to 39.3 Ohm (`signoff run`, core extracted); 200 samples 27.3 to 29.5 Ohm at tt and 28.6 to 34.9 Ohm at ss_cold, none at code 0 or 15 (`make mismatch`, schematic), so the earlier tail at ss_cold is gone |
| bandwidth budget (130 MHz) | 1 | the third revision | 125.5 MHz at ss_cold, 131.2 at ss_hot, 150 to 168 elsewhere (`signoff run`, core extracted); 151 MHz at ss_cold on the schematic |
| bandwidth budget (130 MHz) | 2, not kept | the mirror's degeneration cut by 40% | 130.6 MHz at ss_cold, but the follower kept 2 mV at ff_hot and the nominal dark current moved to -24 uA (scratch `ac` at ss_cold, extracted; `op` at ff_hot and ss_hot) |
| bandwidth budget (130 MHz) | 3, not kept | the TIA's input device from 36 to 48 um, for a lower input impedance at Z | 128.6 MHz at ss_cold, but the Z cascode kept 27 mV at ff_hot (same runs) |
| bandwidth budget (130 MHz) | 4, not kept | the mirror's units 0.13 um long instead of 0.15 | 126.6 MHz at ss_cold, and the nominal dark current rose to 26 uA at ff_hot (same runs) |
| bandwidth budget (130 MHz) | 5 | a zero in the driver, outside the conveyor: R2's twin and 0.94 pF across the driver's 580 Ohm input resistor, reviewed before it was built | 136.9 MHz at ss_cold, 147.5 at ss_hot, 167 to 190 elsewhere, met (`signoff run`, core extracted); peaking above the 10 MHz value at most 0.75 dB (scratch `ac` runs) |
| X level (own row) | 5 | the third revision: vref mixes a core copy's rppd drop, the sink line's diode voltage and vdd, so X follows the shunt's degeneration drop and Vdsat | 0.257 to 0.376 V against the 0.20 to 0.28 V window, missed at tt, ss_hot and ff_hot (`signoff run`, core extracted). The window had been widened to 0.24 to 0.40 V in an earlier commit of this revision; the row keeps its 80 mV and stays pending |
| supply rejection | 10 | the driver's zero (attempt 5 of the bandwidth budget) | tt -3.8, ss_cold -4.0, ss_hot -1.8, ff_cold -6.7, ff_hot -5.7 dB, about 1 dB worse at each corner (`signoff run`, core extracted) |

Supply rejection, analysis of the third revision. The recorded supply paths at tt split the output at 100 MHz into the X path (-4.3 dB, X at -29.3 dB) and the rest (-9.4 dB); at ss_hot they are -2.5 and -5.4 dB. Both are about 1 dB higher than before the driver's zero, which lifts everything that reaches the TIA's output near 100 MHz. X follows the supply at -34 to -37 dB already at 1 MHz, so its path is not a capacitance at X but the level shifter: its source has no cascode, and its drain conductance and its drain junction to a well at vdd push ripple into g, which the follower copies onto X. At 100 MHz the photodiode's 10 pF turns X ripple into current with 6.3 mS, so X must stay near -45 dB for its path alone to be 20 dB down, 15 dB under today. A cascode on that source did not fit the servo's range at 1.08 V (table above). The remaining paths need the level shifter's source on a rail filtered where the room allows, or a level shift that needs no current source from vdd, for example a follower gate driven from a replica-referenced line. Either is a change of topology, which needs its own review. The rest at 100 MHz holds the TIA's and driver's own paths (-23 and -26 dB at tt, budget -40) and what the twins leave at Z.

Noise, analysis of the third revision. Every corner meets the row; at ff_hot the degeneration resistors of the top source, the shunt and the diode lead with 7.3, 6.9 and 6.8 pA/rtHz, then the Z twin's, the shunt copy's and the diode copy's (5.2, 5.0, 4.7) and the level shifter (4.7) (`make noise-contrib`, schematic). A degenerated source's noise current is about sqrt(4kT I / Vdeg), so the 17 pA/rtHz budget needs about a third more drop across each, which the 50 mV saturation budget at ff_hot does not leave.

Bandwidth, analysis. At ss_cold the conveyor's current gain into the TIA falls 3 dB at 113 MHz (model block runs, extracted), while the TIA and driver reach 845 MHz, so the conveyor sets the band. Its gain passes two poles: the mirror's gate line gl, where about 1.2 mm of 0.15 um gates sit on (gm of the diode plus the shunt), and Z, where about 2 pF (the Z twin, the cascode's 800 um drain and 0.35 pF of extracted wiring) sits on the TIA's input impedance. Attempts 2 to 4 moved one pole each by a few per cent and each cost the 50 mV budget or the dark current. The extracted wiring took about 17% off the schematic's bandwidth. Inside the conveyor, 130 MHz at ss_cold needs a lower impedance at Z (a common-gate TIA input) or less gate area on gl for the same current gain, a change of topology. The budget was met instead by a zero in the driver (attempt 5), which lifts the response where the conveyor rolls off; the conveyor's own current gain still falls 3 dB at 113 MHz at ss_cold.

## Behavioural model

| what failed | cause | fix |
| --- | --- | --- |
| With two poles for the current gain the model's bandwidth came out 9 to 14% above the transistors' at tt (fitted to 1, 1.5 and 3 GHz) | the conveyor's current gain has a complex pole pair near 400 MHz (damping about 0.6) and a further pole near 750 MHz | three poles for the current gain and for the TIA and driver, two poles and a zero for the input impedance: 0.1 to 0.5% at tt (scratch fits to the blocks' runs, then the model bench) |
| A fit one order too high returned a pole in the right half plane at about 1e16 Hz | a response with fewer poles than the form leaves its top coefficient a tiny negative number | the fit steps down one order until every pole lies in the left half plane and within 30 times the band's top |
| The first PRBS-15 eye on the model read 98.9% where the transistors read 87.3% on PRBS-7 | a 0.5 ns time step damped the ringing of the complex poles | the same 0.1 ns step as the link bench (87.6% on the model at tt) |
| The clip fit at ss_cold put the upper clip at 0.74 V and gave 1 dB compression at 25 uA | the driver folds back above 0.84 V at ss_cold, and the fit took in the falling part | each side of the clip is fitted from the dark current to its extreme only; the model keeps its clip where the transistors fold back (said in the datasheet) |
| The model's 1 dB point lay 5 to 27% above the transistors' on the first revision, and lies 4 to 10% above them on the second (runs/compression.md) | the model's only nonlinearity is the output clip of the TIA block | not mended; the record says so |

Dark current into the TIA, found with the model. The conveyor sends 31 uA (ss_hot) to 213 uA (ff_cold) into the TIA in the dark, 128 uA at tt, so the dark output sits at 0.57 to 0.75 V and the room for signal up to the clip is 0.1 to 0.37 V. Device currents at tt (the model's conveyor block, schematic): the Z copy carries 1459 uA against the mirror's 673 uA, a ratio of 2.17 where the fingers give 2, because its drain sits at 0.75 V and the mirror's input at 0.92 V and the 0.13 um PMOS has a low output resistance; the Z sink carries 2.063 times the X sink, as its fingers give. The pz line was meant to put the copies' drains near n but is a divider that does not track n.

| row | attempt | change | result |
| --- | --- | --- | --- |
| compression (stretch) | 1, not kept | the pz line's lower resistor from 23 to 90 and 95 um, to lift the copies' drains to n | at tt the dark current falls from 128 to 19 uA, but over the corners it spans -154 (ss_hot) to +93 uA (ff_cold) against 31 to 213 uA before, because n moves with the pb line and pz with vdd (scratch runs of the model's conveyor block at each corner, schematic) |

| compression (stretch) | 2, not kept | Z sink from 54 to 59, 60 and 62 fingers (its rppd strips with it), to sink what the copy delivers | 1 dB compression at least 97, 108 and 130 uA (ss_cold) and 165, 183 and 220 uA at tt, but the Z cascode leaves saturation at ff_hot (-2.9 mV at 59 fingers, -12.1 mV at 60), and at 62 the dark output falls to 0.23 V at ss_hot (scratch runs of the `model` and `op` benches at each corner, schematic) |
| compression (stretch) | 3, not kept | Z sink at 58 fingers | 1 dB compression 88 (ss_cold) to 201 uA, 149 uA at tt; every saturation margin held, but the Z cascode's margin at ff_hot falls from 23 to 6 mV and the crossing corner ff_hot_low, already at -18 mV, would fall further (scratch runs of the `model` and `op` benches, schematic) |

A cure needs the pz line derived from the pb line, so that the copies' drains follow n at every corner and the copy ratio stays at 2. That is a new bias topology, which needs its own review, and is not built. The sink-side fixes above only move the dark current's spread (about 215 uA over the corners) up or down, and the Z cascode's headroom at ff_hot bounds how far down.

| compression (stretch) | 4 | the second revision: the dark current as the difference of matched pairs, m at Z's level | dark current -19.5 to +15.8 uA over the corners and 20 samples; 1 dB compression 167 to 214 uA at four corners, 123 uA at ss_cold (`signoff run`, core extracted) |
| compression (stretch) | 5 | the third revision | 1 dB compression 94 (ss_cold) to 168 uA (ff_hot), met at ff_hot only; the dark output sits at 0.57 to 0.62 V against a clip at 0.86 to 1.05 V (`signoff run`, core extracted; runs/compression.md) |
| compression (stretch) | 6 | the driver's zero, and the model's TIA and driver form with two zeros | 92 (ss_cold) to 166 uA (ff_hot) on the model, against the transistors' 89 to 152 uA (`signoff run`, core extracted; runs/compression.md) |

At ss_cold the fold takes photocurrent only up to the mirror input's dark current, about 0.13 mA there (the fold source less the follower's current), so the output's clip is not what limits that corner. Four more units of the fold source and its twins would reach 150 uA there for about 0.2 mW; not done, because the stretch row gates nothing and the power budget is 7 mW.

## Headroom

The rows below all meet the same bound: the room in the conveyor's stacks at 1.08 V.

X level, analysis. X spans 74 mV over the corners (0.226 V at ss_cold to 0.300 V at ff_hot), against a window of 80 mV. The saturation row needs X at ss_hot no lower than about 0.245 V, where the X and Z sinks' margins run out, and X at ff_hot then sits near 0.29 V. Meeting the window needs X flatter over process, not lower.

| row | attempt | change | result |
| --- | --- | --- | --- |
| X level (own row) | 1 | the conveyor revision, X raised for the degenerated sinks | 0.226 to 0.300 V, missed at tt (0.2604), ff_cold and ff_hot (`signoff run`, core extracted) |
| X level (own row) | 2, not kept | vref 2.7% lower (xrr2 from 128 to 121 um) | 0.220 to 0.293 V, met at tt (0.254), missed at ff_cold (0.266) and ff_hot; smallest saturation margin 2.6 mV at ss_hot; Rin 25.0 to 32.9 Ohm (scratch runs of the `op` and `input` benches, schematic) |
| X level (own row) | 3, not kept | vref 5.3% lower (xrr2 at 114 um) | 0.213 to 0.285 V, missed at ff_hot only, but the Z sink leaves saturation at ss_hot (-4.3 mV) (scratch runs, schematic) |
| X level (own row) | 4 | the second revision: vref made from the sink line's diode voltage and a core copy's rppd drop, so X follows the X sink's drop over temperature; the window moved with the design from 0.18 to 0.26 V to 0.20 to 0.28 V, the same 80 mV | 0.209 to 0.268 V, met (`signoff run`) |

The window moved because the second revision degenerates the X sink more and holds X where the sink's drop needs it; it kept its width.

Crossing corners. The crossings run misses the saturation row at ff_hot_low (ff devices, 1.08 V, 105 C), where the Z copy's cascode sits 18 mV into triode, and at ss_hot_passive_bcs (ss devices, fast passives), where the pl line's NMOS sink sits 22 mV into triode.

| row | attempt | change | result |
| --- | --- | --- | --- |
| saturation at the crossings | 1, not kept | pz line's lower resistor from 23 to 30 um, lifting the copies' drains | the Z copy's cascode recovers at ff_hot_low, but the Z sink leaves saturation there (-10.8 mV) and the margin stays -12.4 mV (scratch runs of the `op` bench at the crossing and locked corners, schematic) |
| saturation at the crossings | 2, not kept | the same resistor at 40 um | ff_hot_low unchanged at -12.4 mV, and the Z copy leaves saturation at ss_hot (-13.5 mV) and ss_hot_passive_bcs (-42.9 mV) (scratch runs) |
| saturation at the crossings | 3, not kept | pl line's resistor from 9.1 to 8 and 7 um, lifting pl | ss_hot_passive_bcs from -22.2 to -9.0 mV at 8 um; at 7 um the pl sink recovers and the Z copy leaves saturation instead (-2.1 mV); ff_hot_low unchanged (scratch runs) |

In the second revision the crossings run misses the row at four crossings: ff_hot_low (the vref line's core copy at -56 mV, the mirror loop's source at -33 mV, the follower at -8 mV), ss_hot_passive_bcs (the pl line's sink, -26 mV), ss_cold_passive_bcs (the rn line's feed, -14 mV) and ff_hot_passive_wcs (the NMOS mirror and the sinks, -4 to -11 mV) (`make crossings`, schematic). No attempt was made on the second revision's crossings.

Each fix moves the shortfall to the next device of the same stack: at 1.08 V and 105 C the Z branch (copy, cascode, TIA input, cascode, sink, degeneration) and the level shifter's branch have no 20 mV left to share, which is the same bound as the saturation budget below.

Saturation budget, analysis. The conveyor's own budget of 50 mV on every device is not reached: the X and Z sinks and the mirror sit 6 to 10 mV from the edge at the slow corners (`op` bench). Attempts 2 and 3 of the X level show the trade: every 7 mV taken off X costs the sinks about 6 mV of margin at ss_hot. The budget needs about 40 mV more room in the X stack at 1.08 V, and the only place left for it is the sinks' degeneration, which sets the noise (see the noise analysis).

In the third revision the crossings run (`make crossings`, schematic) meets the saturation row at every crossing, the mixed corners sf and fs at 1.08 V and both temperature ends included, so that pending row is closed. The 50 mV budget is kept at the five corners (at least 50.9 mV, `signoff run`, core extracted) but not at five crossings: ss_hot_passive_bcs 15.9 mV (the Z twin), sf_hot_low 32.6 mV, ff_hot_passive_wcs 38.3 mV, ff_hot_low 41.2 mV (the follower) and fs_hot_low 47.5 mV. At 105 C and 1.08 V the Z twin above Z and the cascode and copy below it share what the TIA's input level leaves, the same bound as before at a smaller shortfall.

| row | attempt | change | result |
| --- | --- | --- | --- |
| saturation at the crossings | 4 | the third revision | the row met at all ten crossings, down to 15.9 mV (ss_hot_passive_bcs) (`make crossings`, schematic) |

## TIA and driver

| what failed | cause | fix |
| --- | --- | --- |
| Transimpedance 65.4 dBOhm on the first cut | a 12:1 mirror ran each stage at 0.6 mA | 19 unit fingers for 0.95 mA |
| Still 67.8 dBOhm at tt with Rf 1.1 kOhm | gm ro of about 16 at 0.13 um and the feedthrough term hold the TIA loop factor to 0.81 and the driver's to 0.72 | Rf raised to 1.6 kOhm, since the TIA had four times the bandwidth it needs |
| Supply rejection -32 dB at 100 MHz in the TIA and driver alone | about 57 fF of the load's Cgd against the diode's 3.7 kOhm let ptia lag vdd from 10 MHz | 2 pF MIM from ptia and pdrv to vdd (-38.7 dB) |
| Noise 3.4 pA/rtHz from the two stages | the driver's resistors | gain moved from the driver into Rf (driver gain about 1.15): 2.64 pA/rtHz |
| A wider driver PMOS bought only 2.5% of incremental Zt at 60 uA at ss_cold and cost 5 to 8 dB of supply rejection | headroom is set by the load's Vdsat, not its width | reverted; the 7% compression at 60 uA at ss_cold stands |

## Rcomp string

| what failed | cause | fix |
| --- | --- | --- |
| Supply ripple at y was -20.7 dB at 100 MHz without filters, not the estimated 1.6% | all 15 switches that are on couple into the string, not only the 4 in the path | two RC sections on every gate line, true and complement |
| The 10 MHz filtering was marginal at the fast corners (30.1 dB) | filter resistor too short | lengthened from 275 to 292 um |
| 30 dB of filtering at 1 MHz is out of reach with settling under 2 us | any passive RC with that attenuation settles in about 10 us | kept at 5.5 to 7.4 dB at 1 MHz, where the gate coupling is already -66 dB at y |

## Benches and measurements

| what failed | cause | fix |
| --- | --- | --- |
| The first Tian combination returned about -0.5 for a known loop gain of 100 | a wrong sign convention in the textbook form that was first typed in | Middlebrook's combination of the two injections, checked against a two-pole loop in `tests/cases/tian_two_pole.sp` |
| The trim run stopped on a singular-matrix warning | the open branches of the switch tree float at DC and ngspice warns before gmin stepping solves them | warnings that gmin stepping resolves no longer stop a run; errors, aborted runs and missing vectors still do |
| The operating point of a ramp bench was taken at 0 V | a PWL supply is at 0 V at t = 0 | the supply has its own DC value for the operating point |
| The eye opening read 87.1% or 93.7% on the same waveform, depending on the output's number of digits | a settled level makes the widest opening equal at many sampling phases while the mean swing is not, and the first of the equal phases was taken | openings within 1e-4 of the swing count as equal, and the lowest percent of them is returned |
| An eye opening read 0 where a bit was wrong | a sampling phase on the bit boundary averages both levels | kept: the error count at the best phase is what decides, and the opening is not positive |
