# Model bench: start gain beyond the gain register at the fast corner

The model bench stopped at the fast corner in the clean-clone sign-off: "presets fine 107, fraction 40848 or gain 17113 outside their registers". The near-integer words start the LMS 20% above and below the ideal gain, and at fast the DTC's LSB is 1.03 ps, so the ideal gain is about 13,960 and 20% above it is beyond the 14-bit register's 16,383. The IP cannot be preset there either, so that start is now the register's end (17% above the ideal gain at fast). With the fix, `signoff sim signoff/vestigespur.toml model --corner fast` gave 0.46 ps, -51.1 dBc and 1.98 dB of peaking at the lowest band's Kvp.
