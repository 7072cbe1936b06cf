| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential gain | at least 19.8, at most 20.2 | 19.95 |  | tt vicm=1.1 | 19.95 | 19.96 | met |
| Wake, nominal part | at most 20 | 15.3 | us | ss_cold | 15.1 | 15.3 | met |
| Ripple, loop settled | at most 50 | 39.8 | uV | tt vicm=1.1 sample 2 | 2.1 | 39.8 | met |
| Wake on trailing windows | at most 20 | 25.4 | us | tt sample 3 | 20.6 | 25.4 | missed |
| Ripple after a 20 mV step | at most 50 | 61.5 | uV | ss_cold vicm=1.1 | 12.25 | 61.5 | missed |
| Wake on aligned windows | at most 20 | 16.8 | us | tt sample 2 | 15.2 | 16.8 | met |
| Drift of the hold in power-down | at least -5, at most 5 | -3.5 | uV/ms | ff_hot | -3.5 | -3.5 | met |
| E0 to the ripple within 50 uV | at most 40 | 35 | us | ss_cold vicm=1.1 sample 2 | 10 | 35 | met |
| Fast-gear fraction | at least 0.5, at most 0.9 | 0.52 |  | ss_cold | 0.52 | 0.71 | met |
| Slow-gear fraction | at least 0.00625, at most 0.0111 | 0.0071 |  | ss_cold | 0.0071 | 0.0098 | met |
| Updates in the fast gear | at least 4, at most 6 | 6 |  | tt | 6 | 6 | met |
