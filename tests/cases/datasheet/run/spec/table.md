| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Supply current of one synapse | at most 12 | 10 | uA | ss_hot | 7 | 10 | met |
| Bounding box of the synapse cell | at most 2500 | 2000 | um2 | the bounding box of synapse | 2000 | 2000 | met |
| Small-signal bandwidth | at least 1 | 2 | MHz | ss_hot | 2 | 3 | met (stretch) |
| Largest error against the best-fit bilinear product | at most 10 | 30 | % | ss_hot | 25 | 30 | missed (stretch) |
| Offset at full-scale weight, mean plus and minus 3 sigma | at least -10, at most 10 | -6 | % | ss_hot, 3sigma of 40 samples | -6 | 5.5 | met |
| Offset of the published steering | at least -10, at most 10 | 12.5 | % | tt | -3 | 12.5 | missed on the schematic (stretch) |
