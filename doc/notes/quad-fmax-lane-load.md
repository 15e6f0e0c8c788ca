# Top frequency below 6 GHz at slow with the larger lane inputs

To cut the lane skew, the lane buffer's first two stages went from 4u/8u to 8u/16u at 0.26 um and the input coupling from 150 fF to 250 fF. At that point each lane still had a matched dummy inverter on inn, so every div2 output drove two of these inputs. The 12-sample run at slow (`signoff sim signoff/vestigespur.toml quad --corner slow`) printed fmax_ghz from 5.6 to 6.0, short of the 6.0 GHz target, where the previous lane had passed the whole sweep to 7 GHz.

The dummy only balanced the load, and the balance does not need it. Each div2 output feeds the inp of exactly one lane, so the four outputs see the same load without any dummy. We removed the inn-side coupling, inverter and second stage. That halves the load on div2 and saves about 0.3 mA per lane. The matched circuit divides across the whole sweep at slow again, and the lane skew also fell, because the div2 edges into the lanes are faster.
