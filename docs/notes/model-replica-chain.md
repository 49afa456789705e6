# model: REF's fall when the replica turns on

The first cut of the model discharged REF by the replica's DC current, I(V_REF, V_G) from a DC sweep with REF
forced, into C_REF measured with the replica off. Its margin met the 30 mV limit at every corner (9 mV at tt,
6 at ss, 10 at ff, 3 at sf, 11 at fs, model bench), but REF came out too high: the full match's distance from
REF was 21 mV short of the replica's at tt, code 0, and 34 mV short at ff.

- Cause: the replica is fourteen minimum devices in series. While its switched gate is low, the twelve inner
  nodes below it sit at VSS. When the gate rises they charge from REF before the chain carries its DC
  current, so REF drops faster than the DC table says for the first 0.1 to 0.2 ns (replica search at ff:
  50 mV in the first 50 ps, against 30 mV in the model). A triangle on REF with the replica on does not
  measure this charge, because the chain's inner nodes do not follow REF within the ramp.
- Fix: a block run holds REF at its evaluation level and raises the replica's gate as the timing deck does.
  The current above the DC table is the charge the chain takes, and the model draws it from REF scaled by
  V_REF over the held level. REF's distances now agree with the replica's within 10 mV at tt and ff, and the
  margin, which does not depend on REF, is unchanged.

The model's LAT is 10 to 19 ps earlier than the replica's at code 0 (tt 0.739 against 0.753 ns after the
edge, ff 0.523 against 0.533 ns). Its timing deck has the core's loads only, while the replica's START also
drives the buffer of its LAT copies, and the copies' estimate runs about 7 ps late at code 0 (see
trim-replica-lat-copies.md). At code 0 the single miss still falls at 1 to 2 V/ns, so this sets most of the
model's remaining margin error, 6 to 13 mV.
