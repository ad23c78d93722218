# GAPS: figures not yet met

One row per figure an issue asks for that is not yet met, with its measured
value and the command that measured it. No release is cut while a row remains.

| figure | target | measured | how measured |
|---|---|---|---|
