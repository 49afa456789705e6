# mlsa: reference discharge rate

- The planned half-strength replica (two compare stacks in series on REF) put REF at or below the
  single-miss ML at LAT: a single miss empties ML (about 25 fF, 40 uA stack at tt) in about 0.3 ns,
  well before LAT at 1.0 ns (tt) and 1.6 ns (ss), and REF had less capacitance than ML.
- Fix: REF gets a dummy line beside ML (11 fF estimated), so REF and ML see about the same
  capacitance, PRE feedthrough and latch kickback; the replica is seven compare stacks in series,
  gated by SLEN through two inverters. REF then falls at about a seventh of a stack's rate and sits
  near V_pre/2 at LAT: 0.22 V at ss, 0.40 V at tt, 0.52 V at ff.
- REF is a timed reference: its distance from the full-match ML grows with LAT. Distances stay at
  least 150 mV for LAT from 0.7 to 1.6 ns (tt, ff) and 1.2 to 1.7 ns (ss) after the search edge.
