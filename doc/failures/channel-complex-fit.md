# Channel: complex fit of the loss section missed by 0.6 dB

The first fit of the bridge arm matched the complex transfer of the line with its delay taken out, by least squares on the real and imaginary parts. It left up to 0.6 dB of error in the magnitude and 9 degrees in phase, and the loss at 1.25 GHz came out 0.3 dB low. The dielectric term G = 2 pi f C tan_delta with a constant tan_delta is not causal, so no R-L network can follow its magnitude and phase together, and the fit traded one against the other.

The fix fits the magnitude alone (Levenberg-Marquardt on the section resistances with fixed corner frequencies, and extra weight at 1.25 GHz), and then moves the remaining linear phase of the minimum-phase network into the T element's delay. The magnitude now follows the target within 0.31 dB from 1 MHz to 5 GHz, and the pulse peak lands 11 ps late against the FFT of the target. The trials are in /work/runs/channel/fit_try2.py and fit_try4.py.

The fitted loss section has since left the project (commit dece5cf), and the channel is the coupled RLGC ladder of `benches/channel.py`.
