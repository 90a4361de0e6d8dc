# Calibration for the loader tests
# Every value differs between NBTI and PBTI and across the supplies, so a value read from the
# wrong table or position is caught.

[calibration]
kit = "asap7"
process = "tt"
stress_temp = 125.0
reference_vdd = 0.7
supplies = [0.7, 0.8, 0.9, 1.0]
command = "pinmargin ring study"
commit = "hand-written"

[nbti]
n = 0.21
m = 2.6
amplitude_ref_mv = 1.9
fitted_amplitudes_mv = [1.93, 2.66, 3.61, 4.88]
planted_n = 0.2

[pbti]
n = 0.17
m = 3.4
amplitude_ref_mv = 0.85
fitted_amplitudes_mv = [0.84, 1.37, 1.97, 2.85]
planted_n = 0.16666666666666667
