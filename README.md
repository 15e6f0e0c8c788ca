# vestigespur

vestigespur is a fractional-N hybrid PLL for IHP SG13G2 (1.2 V CMOS), the shared receive clock of a four-lane serial PHY. From a 150 MHz reference it delivers four quadrature phases at 2.175 to 2.285 GHz. Work in progress: see the table of results and signoff/pending.

## Running

```
make lock     # the main job: the typical-corner transistor lock run
make test     # the tests and a whole sign-off run of each configuration
```

`signoff` is a tool the project needs (installed on the machine image). Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list.
