# Divider and reference with a known answer. The tap ratio is k_zero - k_step * code at every
# temperature, REFLO is 0.75 of the REF pin at 0.896 V (0.672 V), and the comparator has no
# offset or loading, so the trip is 0.672 / k. Code 13 gives 1.62002 V.
[divider]
k_zero = 0.43150
k_step = 0.001284
k_ref = 0.75
refpin_v = 0.896
expected_code = 13
expected_trip_v = 1.620025

# Offset that moves with temperature, linearly from -1 mV at -40 C to +1 mV at 125 C.
[offset]
vos_m40 = -0.001
vos_125 = 0.001

# Model and transistor trips by temperature, whose worst difference is 4 mV at 27 C.
[agreement]
model = [[-40, 1.6200], [27, 1.6220], [125, 1.6190]]
transistors = [[-40, 1.6210], [27, 1.6180], [125, 1.6192]]
worst_mv = 4.0

# Bench figures that are not numbers.
[garbled]
values = ["1.2.3", "nan", "", "inf", "0.672 V"]
