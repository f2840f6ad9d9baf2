| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| lowest frequency reached, slowest band, transistors | at most 5 | 1.4714 | GHz | met on the schematic |
