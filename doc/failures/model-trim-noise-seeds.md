# Trim on the model: neighbouring noise seeds gave correlated votes

## Symptom

The first cut of the trim on the model (juris/modeltrim.py) ran one vvp process for each batch of votes and gave each run the seed of the one before times 1000 plus one. With 0.35 mV of noise, the closing majority at code 513 then missed moves that it should have made. In the case with a 4.6 mV offset and a 2.2 mV step, trim code 19 left -2.0 mV although code 18 leaves +0.2 mV. The single-vote batches repeated the same answer once the seed had overflowed 32 bits, and `build/venv/bin/python -m juris.modeltrim` marked the case as a miss.

## Cause

Two faults. The seed grew without bound and was truncated when the model read it. Once it was held to the base seed times 1000 plus the call number, the votes still leaned one way: Verilog's $dist_normal gives nearly the same first draws for neighbouring seeds, and every run draws only a few.

## Fix

ModelBench draws each run's seed from a numpy generator seeded with the case's seed, so neighbouring runs get unrelated seeds and a case stays repeatable. Every case of tests/cases/model_trim_offsets.txt then leaves its residue within ±1.6 mV. The same command and tests/test_model_trim.py give the figures in doc/datasheet.md.
