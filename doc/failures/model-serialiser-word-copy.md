# Model: last two bits of each word taken from the next word

## What was seen
The first eye bench run at tt (code 15, trim 0) could not be locked: `no start between 5.300e-09 and 1.010e-08 s matches bits 30 to 69`. The far-end bits matched the sent stream except for bits 8 and 9 of each word, which carried those of the following word.

## Cause
Bit 0 of a word leaves the mux one ck period after the load, so the next load comes while bits 8 and 9 are still to be sent. The shift process read each bit from the load register itself, which the next load had already overwritten.

## Fix
The shift process copies the loaded word when its first bit leaves, as the shift cells hold it in the slice. The same run then locked at 7.47 ns with 0 errors in 340 PRBS7 bits.

## Run
`/work/runs/h5/eye`, `tb/tb_model_eye.sv` on the lane's words with the typical parameters (tt), code 15, trim 0.
