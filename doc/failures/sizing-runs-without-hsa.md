# Sizing runs read a different quad current from signoff

## What failed

The sizing script's own ngspice runs at tt put the quad's on-current about 7 % above what the power bench printed under `signoff sim` for the same sizes and the same R_ref. R_ref fitted in the sizing runs would have left the quad short of its 3.0 mA in sign-off.

## Cause

signoff runs ngspice with `ngbehavior=hsa`, and the kit's models are written for that HSPICE-compatible parsing. The project's own runner wrote a start-up file without it, so the two read some model parameters differently.

## Fix

The runner's start-up file now sets `ngbehavior=hsa` beside `num_threads=1`, so `make tables`, `make size` and the command benches read the models the same way as signoff's deck benches. The tables were made again after the change.
