# juris_frontend: kick loses against the release PMOS at high input

## Symptom

To keep the low plate from floating we first added an NMOS from the input to the low plate, gated by PS. The frontend bench at tt then gave track_err_mv = 921 and boost_v = -0.78 V. At VINP = 0.9 V the boosted gate stayed at 0.12 V for the whole track, and the MSB plate never left 0 V.

## Cause

The new device lifted the low plate to 0.3 V within 100 ps of PS rising. The kick NMOS, gated by PS and with its source on the low plate, lost most of its drive. The PMOS that tied the kick node to the high plate was gated by the boosted node, which was still at 0 V, so it was fully on. The kick node stayed between 0.9 and 1.2 V, the boost PMOS never turned on, and the circuit settled with the gate near ground. The kick only worked while the low plate was at ground, which made it depend on the input.

## Fix

We removed both the early input device and the ratioed PMOS. The kick node is now reset to VDD by a PMOS gated by PS, which turns off as the kick NMOS turns on, as in an inverter, so there is no fight at any input. The low plate is held at ground through the kick by the late-released NMOS of juris_frontend-floating-low-plate. At tt the gate now reaches 1.05 V above the input at VIN = 0.9 V and 1.08 V at VIN = 0.
