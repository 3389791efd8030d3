# Design failures

Each entry is a failure met while building nowtap, with its cause and fix.

## Measure bench decoded 885 for a code of 128

- Seen in: the decode test of the measure bench (tests/test_measure_decode.py), on a synthetic frame.
- Cause: ngspice's `vector(20)` holds 0 to 19, not zeros, so bits that read 0 kept their index as a weight.
- Fix: the bit vector starts as `0 * vector(20)`, and each bit is set to 1 only where dout is above half the supply.
