# Dump switch opened before the plate switch closed

With drivers that rise slowly and fall fast, the dump switch's gate fell before the plate switch's
gate rose. Both switches were off for about 20 ps, the cascode node fell by 90 mV, and the charge
lost on it made the steered charge depend on the pulse width: 250 ps read as 250 ps, 60 ps as 39 ps
(40-cycle runs at tt with a bench pulse).

Fix: both drivers now rise fast and fall slowly, so the switches overlap on every swap and the
steered width is symmetric about the pulse. The remaining offset at short pulses is still open and
is listed in signoff/pending with the trimmed error at the corners.
