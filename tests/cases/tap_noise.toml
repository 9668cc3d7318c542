# Thermal noise of the taps. 4kTR of 1 MOhm at 27 C is 4 * 1.380649e-23 J/K * 300.15 K * 1e6
# Ohm = 1.6576e-14 V^2/Hz, 128.7 nV/sqrt(Hz).
[one_megohm]
resistance_ohm = 1e6
temp = 27
density_squared = 1.6576e-14

# Two taps of 572.7 kOhm at 27 C, white from 1 kHz to a 0.6388 MHz band edge, referred to VDD
# through a tap ratio of 0.41478: sqrt(2 * 9.4937e-15 * 637800) / 0.41478 = 0.2653 mV.
[two_taps]
resistance_ohm = 572736
temp = 27
low_hz = 1e3
edge_hz = 0.6388e6
k_div = 0.41478
rms_mv = 0.2653

# A tap whose .noise run gives half its 4kTR leaves the other half out. One that gives twice
# its 4kTR is not a resistor network and is refused.
[partial]
resistance_ohm = 1e6
temp = 27
density = 9.1040e-8
missing = 8.288e-15
excess_density = 1.8208e-7

# Spread of samples whose offset and loading move against each other. The loading is minus
# a sixth of the offset in every sample, so together they spread five sixths as far as the
# offset alone, while the root sum of squares of the two alone is sqrt(1 + 1/36) of it.
[correlated]
offset_sigma_v = 0.003
count = 40
seed = 4
loading_share = -0.1666667
