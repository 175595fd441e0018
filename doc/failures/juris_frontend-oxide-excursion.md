# juris_frontend: gate oxide sees slightly more than VDD on edges

## Symptom

The frontend bench prints vox_max_v, the largest gate-to-source, gate-to-drain or gate-to-well voltage of any device in juris_frontend and juris_phase over three tracks with each input at 0.9, 0 and 0.45 V. It exceeds VDD at every corner, by 20 to 55 mV. The phase bench shows the plain inverters of juris_phase alone doing the same.

| Corner | VDD | vox_max_v, frontend | Worst devices | vox_phase_v, inverters |
|---|---|---|---|---|
| tt | 1.20 V | 1.226 V | boost PMOS, kick node against boosted gate | 1.223 V |
| slow | 1.08 V | 1.135 V | boost PMOS, kick node against boosted gate | 1.112 V |
| fast | 1.32 V | 1.340 V | kick NMOS, PS against low plate; charge PMOS | 1.337 V |

All of these last less than 100 ps and occur when a track starts. The sampling switches themselves stay below VDD at every corner with each input at 0 V and at 0.9 V.

## Cause

In hold three devices sit with exactly VDD across their oxide, as every conducting transistor of an inverter does: the boost PMOS (kick node at VDD, boosted gate at 0), the charge PMOS (boosted gate at 0, high plate at VDD) and the kick NMOS (PS at VDD in track, low plate at 0). When PS rises it couples through the gate-drain overlap of the kick and reset devices and lifts the kick node by 30 to 40 mV before the kick NMOS conducts. The gate charging current then lifts or drops the low plate by 20 to 50 mV through the on-resistance of its ground device, and the boosted gate is coupled up to 15 mV below ground when PSB falls. The inverters of juris_phase overshoot by the same mechanism (Miller coupling of the input edge into the output).

## Status

Not fixed. Narrower kick and reset devices, a wider low-plate ground device, and a 10 fF cap_cmim on the kick node each moved the worst pair to another device, but none brought the fast corner below 1.338 V. Whether transient excursions of this size are acceptable under the project's oxide rule has to be decided, as for juris_dac (juris_dac-oxide-excursion). A fix would need the hold states themselves below VDD, for example a boosted gate resting slightly above ground.
