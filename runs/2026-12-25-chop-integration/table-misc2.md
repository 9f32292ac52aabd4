| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Input-referred noise over 0.5 to 150 Hz, continuous-time estimate from .noise with chop held | at most 1 | 0.59476 | uV | ff_hot | 0.59476 | 0.59476 | met on the schematic |
| Chopped follower's phase margin, chop held in phase A and in phase B, over the input range | at least 55 | 58.145 | deg | ff_hot | 58.145 | 75.805 | met on the schematic |
| Chopped follower's unity-gain frequency, chop held in phase A and in phase B, lowest over the input range | at least 3 | 4.5141 | MHz | ff_hot | 4.5141 | 13.769 | met on the schematic |
| Supply current with en low and chop running, in and out held at 0.1 V or VDD - 0.1 V | at most 1 | 0.35649 | uA | ff_hot | 0.34158 | 0.35649 | met on the schematic |
