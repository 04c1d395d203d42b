# A conveyor input whose small-signal resistance at the dark point falls by
# 1.8 Ohm a code, and whose I-V curve bends (V = r0 I + k I^2, I into in).
# A chord drawn 20 and 120 uA out of in reads r0 - k 140 uA, 7 Ohm low.
r0_code0_ohm = 45.0
step_ohm = 1.8
curvature_ohm_per_a = 5.0e4
target_ohm = 30.0
right_code = 8
old_chord_code = 4
old_chord_currents_a = [-20e-6, -120e-6]
