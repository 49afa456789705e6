# mlsa: sense latch

- NMOS-input StrongARM: ML at 0.4 to 0.5 V leaves a 0.13 um NMOS input in weak inversion and a
  0.5 um one barely on; MATCH took over 0.5 ns at tt. PMOS-input StrongARM: correct but 0.69 ns
  from LAT at ss, three PMOS in series at 1.08 V and -40 C.
- Fix: a double-tail latch. Stage 1 (PMOS inputs, 2/0.3 um) charges dm/dr; stage 2 (NMOS latch)
  is held high by release PMOS gated by dm/dr. About 0.3 ns from LAT to MATCH at ss.
- MATCH and its hold gate loaded orr and om unequally: 60 mV of offset. Each now drives one
  equal gate with its NMOS at VSS.
- A stage-2 tail gated only by a delayed LAT still conducted when LAT fell and dm/dr reset; the
  side released first pulled the other low and set a held MATCH (1 of 10 mismatch samples at ss).
  A second tail device gated by LAT itself now opens first.
- With a 2 um stage-1 tail, a single miss (ML 0 V, REF 0.2 V) turned both inputs fully on; dm and
  dr rose together and stage-2 offset decided (5 of 10 samples at ss). A 0.5 um tail limits the
  current so that it steers to the lower input; 30 samples at ss and 10 at ff are now right.
