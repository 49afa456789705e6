# Changes to the architecture in the first build

- The timer has one more output, OPEN, high while no operation is in progress. It is the gate of the capture
  latches: they close when OPEN falls right after the edge and reopen when it rises after PRE. The plan named
  the reopening but gave the timer no pin for it.
- A level named nascam_core holds the timer, the delay line, the 16 searchline drivers and the 16 words with
  their column and control wire estimates. The array bench and the macro use the same core, so the array
  measures the circuit that the macro contains.
- nascam_logic has VDD and VSS as its first ports. ngspice 45 rewrites a node name that equals a parameter name
  from the 100th node of an instance on, which left the logic's VDD floating (see logic-port-order.md).
- REF is discharged by seven compare stacks in series from a dummy line as long as ML, not by a half-strength
  replica (see mlsa-reference.md). A single miss empties its matchline long before LAT, so a half-rate REF
  sat below the missing line.
- The trim procedure's replica also has to keep REF at least 100 mV from both lines, and a margin of 150 mV,
  before a code counts as deciding. Early codes at ff put LAT before REF has left the full-match level.
- The array bench runs one set-up search and two measured ones, not two set-up cycles, to keep the 60 trim
  samples within CI's time. Each measured search still has a matchline history from a clocked cycle.
