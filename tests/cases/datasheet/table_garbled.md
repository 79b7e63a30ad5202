| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lowest frequency reached | at most 6.27 | 6.3 | GHz | fast | 5.985 | met |
