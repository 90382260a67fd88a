# Settling window ended at the input's kicked peak

The first settle run on transistors failed in the measurement code: the rise edge's window ended 37 ns after it began. The input pin is fed through 10 kOhm, and while the pad slews the input pair kicks it about 9 mV past its final level. The code took the input's global maximum as the level it leaves at the next edge, so it found that level crossed right after the kick. That run was made before the project had a sign-off configuration (9d22e1f), so the two figures came from outside the project and cannot be rerun.

Fix: the level of each window is the median of the input over that window. A test with a kicked input (test_settle_input_kickback) fails on the old code.
