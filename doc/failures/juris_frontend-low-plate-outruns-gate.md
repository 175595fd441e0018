# juris_frontend: low plate grounded faster than the gate falls

## Symptom

With a 2 µm NMOS grounding the low plate on PSB and a 0.6 µm gate pull-down under its cascode, the frontend bench at slow gave vox_max_v = 1.167 V against a supply of 1.08 V. The worst device was the input NMOS of the bootstrap, whose gate is the boosted node and whose drain is the low plate, at the end of the track with VIN = 0.9 V.

## Cause

At the end of track PSB starts both the gate pull-down and the low-plate ground device. The low plate fell from 0.9 V to 0 in a few hundred ps while the boosted gate, held up through the boost PMOS and pulled by a weak cascode pair, was still near VIN + VDD. The input NMOS then saw almost the full boosted voltage between gate and drain.

## Fix

The low-plate ground device is now 0.6 µm and the gate pull-down 1.2 µm, so the gate comes down first. At slow the input NMOS no longer sets vox_max_v.
