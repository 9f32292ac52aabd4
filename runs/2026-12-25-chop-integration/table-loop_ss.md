| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Chopped follower's phase margin, chop held in phase A and in phase B, over the input range | at least 55 | 64.852 | deg | ss_cold | 64.852 | 84.35 | met on the schematic |
| Chopped follower's unity-gain frequency, chop held in phase A and in phase B, lowest over the input range | at least 3 | 3.5781 | MHz | ss_cold | 3.5781 | 7.3735 | met on the schematic |
