# CI times

CI must end within 60 minutes on whatever machine runs it, so each step of `.ci/run` prints its time. The figures below come from `bash .ci/run` at 247284d on a clean clone with an empty HOME, on this 8-core machine. No 2-core run has been timed yet.

| Step | Seconds |
|---|---|
| apt packages (make, patch) | 3 |
| venv from requirements.txt | 61 |
| layouts, LEF, relaxed deck and contact report | 8 |
| pytest, including the two fault copies | 62 |
| `signoff run signoff/dipsel.toml`, with the lost_contact fault | 34 |
| total | 168 |

Characterisation, the strike and pulse benches and the block flow are not built yet, so none of their budget is spent.
