| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| average S21 over 3.1 to 4.8 GHz of the three extracted stages | at least 8 | 10.918 | dB | ss_hot | 10.918 | 15.037 | met |
