# Divider with a known answer, with REFLO at 0.75 of REF and a part whose divider
# sits three codes off centre. The tap ratio is k(code) = k_zero - k_step * code and
# the falling trip is reflo / k. Code 13 gives 1.6200 V, and codes 12 and 14 miss
# 1.620 V by about 5 mV.
[divider]
reflo_v = 0.6720
k_zero = 0.43150
k_step = 0.001284
codes = [8, 24]
expected_code = 13

# Readings that give a code
[[accepted]]
name = "centre"
readings = [[8, 1.580], [24, 1.660]]
expected_code = 16

[[accepted]]
name = "low end"
readings = [[8, 1.640], [24, 1.720]]
expected_code = 4

[[accepted]]
name = "step of 4 mV"
readings = [[0, 1.600], [31, 1.724]]
expected_code = 5

# Readings that must be refused, with a word of the reason
[[refused]]
name = "missing trip"
readings = [[8, "none"], [24, 1.660]]
reason = "missing"

[[refused]]
name = "not a number"
readings = [[8, "nan"], [24, 1.660]]
reason = "not finite"

[[refused]]
name = "infinite trip"
readings = [[8, 1.580], [24, "inf"]]
reason = "not finite"

[[refused]]
name = "garbled trip"
readings = [[8, "1.58x"], [24, 1.660]]
reason = "not a number"

[[refused]]
name = "equal codes"
readings = [[16, 1.620], [16, 1.625]]
reason = "both readings"

[[refused]]
name = "falls with the code"
readings = [[8, 1.655], [24, 1.575]]
reason = "not monotonic"

[[refused]]
name = "flat"
readings = [[8, 1.620], [24, 1.620]]
reason = "not monotonic"

[[refused]]
name = "step twice too large"
readings = [[8, 1.540], [24, 1.700]]
reason = "30%"

[[refused]]
name = "step half"
readings = [[8, 1.600], [24, 1.640]]
reason = "30%"

[[refused]]
name = "trip too high"
readings = [[8, 1.760], [24, 1.840]]
reason = "outside"

[[refused]]
name = "trip too low"
readings = [[8, 1.420], [24, 1.500]]
reason = "outside"

[[refused]]
name = "result above 31"
readings = [[0, 1.450], [10, 1.490]]
reason = "outside 0 to 31"

[[refused]]
name = "result below 0"
readings = [[16, 1.720], [31, 1.795]]
reason = "outside 0 to 31"

[[refused]]
name = "code out of range"
readings = [[8, 1.580], [40, 1.740]]
reason = "outside 0 to 31"
