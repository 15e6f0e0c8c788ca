# ADC: comparator noise estimate above target at the slow corner

The noise estimate is 0.26 mV at tt and 0.22 mV at the fast corner, but 0.34 mV at the slow corner (125 C, 1.14 V) against a target of 0.3 mV.

At 125 C the thermal noise is 33% higher and the slow input pair has less transconductance. The longer integration time (152 ps against 108 ps at tt) does not make up for it.

Not fixed. A wider input pair or a slightly larger integration capacitance on xp and xn would bring it under 0.3 mV, at the cost of more kick and more energy per decision.

Shown by `signoff sim signoff/vestigespur.toml adc --corner slow` (noise_mv), an estimate from .noise on a comparator held in its integration phase.
