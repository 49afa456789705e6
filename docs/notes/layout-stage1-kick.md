# Layout: latb kicks one stage-1 output

**Met:** with REF falling again (dist_full 112 mV at tt, like the schematic loaded with the drawn ML and REF
wiring), MATCH still never rose: when LAT rose, dr fell to -0.33 V and dm to -0.04 V, dr came back above 0 V
only 0.3 ns after LAT, the stage-2 tail had opened by then and om, the lighter side, fell first.

**Cause:** the placement put the dr track beside the latb track: 2.0 fF from dr to latb against 0.6 fF from dm.
The reset devices XN21/XN22 and the release devices XP26/XP27 were placed apart, so dm and dr also saw
different wiring.

**Fix:** XN21/XN22 and XP26/XP27 are drawn as pairs like the matched ones, and the placement's cost counts
the length that any net runs beside dm or dr six times. dm to latb is now 0.5 fF and dr to latb 0.3 fF, both
lines fall by the same 0.07 V, and at tt the drawn word decides a full match correctly, but 0.55 to 0.7 ns
after LAT: see layout-sense-amplifier-loads.md.
