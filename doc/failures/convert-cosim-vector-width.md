# convert: d_cosim hangs on a 33-bit vector

## Symptom

The conversion deck never left the initial transient solution when juris_sar_cosim had a 33-bit output vector (sample, cmp_clk, dp, dn, code and valid).

## Cause

The Icarus shim of d_cosim on this machine hangs on a port vector wider than 32 bits. A module with exactly 32 output bits ran, and a plain 33-bit buffer hung in the same way.

## Fix

The output vector carries sample, cmp_clk, dp, dn and code, which is 32 bits. valid stays inside the wrapper, and the bench reads code in cycle 15, after it is registered at the start of cycle 14.
