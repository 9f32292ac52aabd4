| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Input-referred noise over 0.5 to 150 Hz, continuous-time estimate from .noise with chop held | at most 1 |  | uV |  |  |  | not measured |
| Supply current of the chopped follower with chop running at 100 kHz | at most 250 | 181.88 | uA | tt | 181.88 | 181.88 | met on the schematic |
| Supply current with en low and chop running, in and out held at 0.1 V or VDD - 0.1 V | at most 1 | 0.025787 | uA | tt | 0.023259 | 0.025787 | met on the schematic |
