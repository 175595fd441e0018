# juris_phase: fast PT edge kicks the plates before they float

## Symptom

In the first sizing PT was driven by a 2/4 µm inverter and fell in about 150 ps at tt. By the time PT crossed the top switch threshold, the MSB bottom plate had moved 16 mV and the P input pin 9 mV, with the input held at 0 V. The frontend bench, which then read the tracking error at that instant, printed track_err_mv = 16.7.

## Cause

The two top switches are 24 µm each, and the falling PT couples through their gate capacitance into the top plates while the switches still conduct. The current flows back through the arrays, the sampling switches and the 100 Ω input source, so every plate and the input pin move with the top plate. This charge is the same at every input and is common to both sides, so it is an offset of the top plates and not a tracking error, but it disturbs the float margin, which looks for the first millivolt of plate motion after the threshold crossing.

## Fix

The PT inverter is now 0.5/1.2 µm at L = 0.3 µm. PT falls in 354 ps (20 to 80%) at tt, and the plates move about 4 mV by the threshold crossing. The frontend bench reads the tracking error where SAMPLE crosses half supply, before any phase moves. The float margin still sees the plates recover from this offset at some edges, which makes it conservative. It is 230 ps at tt, 121 ps at slow and 133 ps at fast.
