# Quadrature error scored against a fitted grid

The first quad bench took the mean phase of each lane against ck0, subtracted the ideal 0, 90, 180 and 270 degrees, and then subtracted the mean of those four errors before taking the largest. That scores the lanes against the best-fitting grid, not against what a quarter-rate sampler sees. At tt, mismatch sample 4 gave phases of 0, 87.83, 177.13 and 266.66 degrees, and the bench printed 2.09 degrees, while the spacing from ck270 to ck0 is 93.34 degrees, 3.34 off.

The bench now measures the spacing of adjacent rising edges directly. Each cycle starts at a ck0 edge and takes the next rising edge of ck90, ck180, ck270 and ck0 in turn, so the ck270 to ck0 spacing is included and the four spacings of a cycle add up to one output period. The error is the largest deviation of a mean spacing from 90 degrees. If the lanes fire out of order, the last of those edges lands past the next ck0 edge and the run prints no figure, because in that case the four spacings still add up to a whole number of periods.

The stand-in tests in tests/test_quad_bench.py run the bench on behavioural edges: the phases above give 3.34 degrees, a late ck90 of 3 degrees gives 3.0 (the fitted grid gave 2.25), and swapped or stuck lanes give no figure.
