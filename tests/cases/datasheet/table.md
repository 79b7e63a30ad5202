| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lowest frequency reached | at most 6.27 | 6.3 | GHz | fast | 5.985 | 6.3 | missed |
| Phase margin | at least 55 | 56 | deg | slow | 56 | 60 | met |
| Integrated jitter | at most 1.5 | 0.29 | ps | typ | 0.29 | 0.29 | met |
| Static phase error under mismatch | at most 50 | 26.1 | ps | typ sample 2 | 3 | 26.1 | met (stretch) |
| Bias amplifier offset | at most 5 | 2.5 | mV | slow temp=125 | 0.2 | 2.5 | met |
