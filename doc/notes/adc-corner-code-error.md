# ADC: code error of two LSB at the slow and fast corners

At tt every test point converts within one code. At the slow and fast corners the worst error is two codes (25 read as 23 at the slow corner, 32 read as 34 at the fast corner).

The LSB follows vbg, which is 5% high at the slow corner and 6% low at the fast one, so codes near the window edges move by one. On top of that, the mid-scale thresholds shift by about -1 mV (slow) and +1.5 mV (fast). The comparator kick and the sampling switch charge differ slightly between the held vp side and the DAC side, and that difference changes with speed and temperature. The half-LSB step cancels the tt value only.

Not fixed. Giving the sampling capacitor the same switch in its ground return as the DAC bottom plates would make the two held nodes alike at the kick, which should remove most of the corner shift.

Shown by `signoff sim signoff/vestigespur.toml adc --corner slow` and `--corner fast`.
