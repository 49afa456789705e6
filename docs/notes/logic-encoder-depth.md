# nascam_logic: priority encoder depth

What failed: with Yosys's default ABC script, Y0 mapped as a ripple chain of seven alternating
a21oi/o21ai gates. MATCH1 to ADDR0 took 0.53 ns at tt and 0.82 ns at ss (1.08 V, -40 C), 50 % to 50 %,
close to the 0.9 ns that the budget allows for MATCH to ADDR and HIT settled.

Cause: the factored form of Y0 (D15 + /D14 (D13 + /D12 (D11 + ...))) is a chain, and ABC's choice
computation (&dch) keeps that structure; a delay target (-D) did not change the mapping.

Fix: SOP balancing (&if -g) before &dch and &nf in rtl/nascam_logic.tcl. MATCH1 to ADDR0 is now 0.45 ns at
tt and 0.72 ns at ss (0.84 ns to 90 %); the kit's slow Liberty gives 0.74 ns for the worst MATCH to ADDR
path. Cell count 149 to 148.
