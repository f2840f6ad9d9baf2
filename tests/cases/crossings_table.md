| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| lowest frequency reached, slowest band, transistors | at most 5 | 5.2133 | GHz | ff cscale=1.2 cwire=1.5e-16 rscale=1.2 temp=0.0 vdd=0.735 | 5.2133 | 5.2133 | missed on the schematic |
| highest frequency reached, fastest band, transistors | at least 8 | 10.678 | GHz | ff cscale=1.2 cwire=1.5e-16 rscale=1.2 temp=0.0 vdd=0.735 | 10.678 | 10.678 | met on the schematic |
| least overlap of adjacent bands, as a share of the band's own range, transistors | at least 20 |  | % |  |  |  | not measured |
| prescaler, counters and retiming flop at 8 GHz, transistors | at most 1 | 0.0171 | mW | ff cscale=1.2 cwire=1.5e-16 rscale=1.2 temp=0.0 vdd=0.735 | 0.0171 | 0.0171 | met on the schematic (stretch) |
