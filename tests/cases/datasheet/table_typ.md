| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lowest frequency reached | at most 6.27 | 5.985 | GHz | typ | 5.985 | 5.985 | met |
| Phase margin | at least 55 | 58.2 | deg | typ | 58.2 | 59 | met |
| Integrated jitter | at most 1.5 | 0.29 | ps | typ | 0.29 | 0.29 | met |
| Static phase error under mismatch | at most 50 | 26.1 | ps | typ sample 2 | 3 | 26.1 | met (stretch) |
| Bias amplifier offset | at most 5 | 1.04 | mV | typ temp=-40 | 0.5 | 1.04 | met |
