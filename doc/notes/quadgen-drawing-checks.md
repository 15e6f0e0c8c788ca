# quadgen: DRC and LVS failures while drawing

Each of these was found by the kit's KLayout DRC deck or by the LVS of signoff on the cell alone, and fixed in the script before the block was assembled.

| cell | check | cause | fix |
|---|---|---|---|
| lanebuf | LVS: the tail net t shorted to inp | the Metal1 gate pads below the lower row of the input pair reached the drain stripes of the top tail row | the pair rows raised by 0.5 um |
| lanebuf | LVS: one of the two driver PMOS PCells off the out net | its out bus stopped short of the other PCell's | the bus extended to meet it |
| lanebuf | DRC NBL.a | an ntap1 at the edge of the edge-path NWell: the deck derives its own buried layer from the NWell (shrunk 1.5 um, grown 0.5 um), and with the tap's own it left a notch under 1 um | the tap moved inside the well, between the two PMOS rows |
| lanebuf | DRC M1.b | the Metal1 joining the right-hand dummies to their substrate tie overlapped the tie by only 0.16 um, leaving a notch | the join widened |
| div2 | DRC M3.b | the 0.6 um Metal3 pin of ibias stopped just below a via pad, leaving a notch | the pin extended over the pad |
| quadgen | DRC M4.d | a via stack from Metal3 to Metal5 has only a small Metal4 pad, under the kit's least Metal4 area | a 0.6 by 0.6 um Metal4 pad added at each such stack |

The lane buffer's feedback resistor, narrower than the kit allows, is in the note 'Lane buffer feedback resistor narrower than the kit allows'.
