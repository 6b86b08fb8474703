* Column bench pattern, written by benches/pattern.py; do not edit
.param signal_full_scale=1.0
vsignal signal_source 0 pwl(0.000n 0.000000 4220.000n 0.000000 4230.000n 0.500000 6220.000n 0.500000 6230.000n 0.000000 8220.000n 0.000000 8230.000n 0.857143 10220.000n 0.857143 10230.000n 0.214286 12220.000n 0.214286 12230.000n 2.500000 14220.000n 2.500000 14230.000n 0.642857 16220.000n 0.642857 16230.000n 0.071429 18220.000n 0.071429 18230.000n 1.000000 20220.000n 1.000000 20230.000n 0.357143 22220.000n 0.357143 22230.000n 0.714286 24220.000n 0.714286 24230.000n 0.142857 26220.000n 0.142857 26230.000n 0.928571 28220.000n 0.928571 28230.000n 0.428571 30220.000n 0.428571 30230.000n 0.785714 32220.000n 0.785714 32230.000n 0.285714 34220.000n 0.285714 34230.000n 0.571429)
