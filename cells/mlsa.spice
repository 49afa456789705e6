.subckt mlsa ML PRE SRST LAT SLEN EMP MATCH VDD VSS
* ML PRECHARGE
XN1 VDD PRE ML VSS sg13_lv_nmos w=1u l=0.13u      $ ML to VDD - VTHN; 11 mV sigma
XN2 ML PRE b1 VSS sg13_lv_nmos w=0.15u l=0.13u    $ bleed switch, ML side
XP3 b1 VSS VSS VDD sg13_lv_pmos w=0.15u l=3u      $ weak bleed, 0.2 uA at tt
* The bleed only bounds the level over a long idle; EMP sets every line's start. A long NMOS at VDD gives a
* tenth of its 2 uA only at 100 um; a diode-connected NMOS stack fades to 1 nA at ss, -40 C and lets the line
* creep to 0.68 V, where this PMOS holds it near 0.62 V.
XN40 ML EMP e1 VSS sg13_lv_nmos w=0.6u l=0.13u    $ empties ML after each decision
XN42 e1 preb VSS VSS sg13_lv_nmos w=0.6u l=0.13u  $ until PRE rises: no crowbar with XN1
XP4 preb PRE VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ PRE inverter, light load
XN4 preb PRE VSS VSS sg13_lv_nmos w=0.5u l=0.13u    $ cuts the emptying paths fast as PRE rises
XN5 ML preb ML VSS sg13_lv_nmos w=0.3u l=0.13u    $ dummy: cancels PRE feedthrough
* REFERENCE PRECHARGE
XN6 VDD PRE ref VSS sg13_lv_nmos w=1u l=0.13u     $ matches XN1
XN7 ref PRE b2 VSS sg13_lv_nmos w=0.15u l=0.13u   $ matches XN2
XP8 b2 VSS VSS VDD sg13_lv_pmos w=0.15u l=3u      $ matches XP3
XN41 ref EMP e2 VSS sg13_lv_nmos w=0.6u l=0.13u   $ matches XN40
XN43 e2 preb VSS VSS sg13_lv_nmos w=0.6u l=0.13u  $ matches XN42
XN9 ref preb ref VSS sg13_lv_nmos w=0.3u l=0.13u  $ matches XN5
* REFERENCE LINE
* REF carries about ML's capacitance: both lines are emptied and precharged for the same time, and a lighter
* line runs ahead (at 11 fF REF ended 12.5 mV above a full-match ML at tt; at 17 fF 4.8 mV). ML has 11 fF of
* wire and 32 compare junctions.
cw_ref ref VSS 19f
* REFERENCE PULL-DOWN
* Two inverters stand in for the searchline driver's delay from SLEN to SL.
XP10 sln SLEN VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ minimum inverter
XN10 sln SLEN VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XP11 sld sln VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ drives one replica gate
XN11 sld sln VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* Four compare stacks in series. A single miss empties ML well before LAT, so a half-strength
* replica would put REF near 0 V; at a quarter of a stack's current into REF's line, as heavy as ML's, REF sits
* near V_pre/2 at LAT. With five stacks REF stayed high: after an idle at ss, 125 C, where the lines start at
* 0.69 V, full matches stood 153 mV above REF and decided only as LAT fell (wake bench).
* While searching, every gate of the stack is high, as when all four SL gates were switched; only the second
* device switches, so sld drives one gate. r2 to r7 then rest at VSS.
XR1 ref VDD r1 VSS sg13_lv_nmos w=0.15u l=0.13u  $ data device, gate high
XR2 r1 sld r2 VSS sg13_lv_nmos w=0.15u l=0.13u   $ SL device
XR3 r2 VDD r3 VSS sg13_lv_nmos w=0.15u l=0.13u
XR4 r3 VDD r4 VSS sg13_lv_nmos w=0.15u l=0.13u
XR5 r4 VDD r5 VSS sg13_lv_nmos w=0.15u l=0.13u
XR6 r5 VDD r6 VSS sg13_lv_nmos w=0.15u l=0.13u
XR7 r6 VDD r7 VSS sg13_lv_nmos w=0.15u l=0.13u
XR8 r7 VDD VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* SENSE AMPLIFIER, STAGE 1
* PMOS inputs: ML is 0.45 V at ss, under an NMOS threshold. While LAT is high dm and dr charge
* from 0 V, the side with the lower input faster. A strong tail let both inputs run as free current
* sources when both gates were low (ML 0 V, REF 0.2 V): dm and dr rose together and stage-2 offset
* decided; the limited tail steers its current to the lower input.
XP20 latb LAT VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ halved, MATCH came late at ss
XN20 latb LAT VSS VSS sg13_lv_nmos w=1u l=0.13u  $ skewed: fast fall fires stage 1
XP21 t latb VDD VDD sg13_lv_pmos w=0.5u l=0.13u    $ tail, current-limited: inputs steer
XP22 dm ML t VDD sg13_lv_pmos w=2u l=0.3u          $ ML input, 2.8 mV sigma
XP23 dr ref t VDD sg13_lv_pmos w=2u l=0.3u         $ REF input, matches XP22
XN21 dm latb VSS VSS sg13_lv_nmos w=0.15u l=0.13u  $ reset while LAT low
XN22 dr latb VSS VSS sg13_lv_nmos w=0.15u l=0.13u  $ reset while LAT low
* Stage 1 regenerates: once the faster side passes an NMOS threshold it clamps the slower one low, so
* stage 2 releases one side only. Without it, with both inputs low (a single miss at ss) both sides rose
* to VDD within 0.2 ns, stage 2 released both, and the kick of the first release decided.
XN26 dm dr VSS VSS sg13_lv_nmos w=0.5u l=0.13u     $ clamp of dm by dr; 1 um decided the same
XN27 dr dm VSS VSS sg13_lv_nmos w=0.5u l=0.13u     $ matches XN26
* SENSE AMPLIFIER, STAGE 2
* om and orr are held at VDD by XP26/XP27 until dm/dr rise; the side released first falls.
* ML above REF: orr falls (match). The tail must open before dm/dr reset: released while the
* tail still conducted, the rising side pulled the other one low and set a held MATCH.
* Self-timed tail: it opens once dm or dr passes an NMOS threshold, so stage 1 has released one
* side first at every corner and LAT slope. Opened one inverter after LAT, it fired while dm and dr
* still sat at 0 V (stage 1 waits for its tail node to charge) and stage 2's offset decided.
* The release devices must hold their side up against the tail: at 0.3 um the held side fell with
* the released one, and a 30 mV kick of the rising dm into om decided misses at ss.
XN23 u LAT u2 VSS sg13_lv_nmos w=1u l=0.13u        $ tail, off at once when LAT falls
XN29 u2 dm VSS VSS sg13_lv_nmos w=0.6u l=0.13u     $ tail, on once dm or dr; 1 um was no faster
XN28 u2 dr VSS VSS sg13_lv_nmos w=0.6u l=0.13u     $ matches XN29: equal load on dm and dr
XN24 om orr u VSS sg13_lv_nmos w=0.5u l=0.13u      $ latch pair
XN25 orr om u VSS sg13_lv_nmos w=0.5u l=0.13u      $ latch pair
XP24 om orr VDD VDD sg13_lv_pmos w=0.3u l=0.13u    $ latch pair
XP25 orr om VDD VDD sg13_lv_pmos w=0.3u l=0.13u    $ latch pair
XP26 om dm VDD VDD sg13_lv_pmos w=1u l=0.13u       $ release; holds om against the tail until dm rises
XP27 orr dr VDD VDD sg13_lv_pmos w=1u l=0.13u      $ release, matches XP26
* Kick dummies: dm rising couples through XP26's gate into om, the side it releases, and lifted om
* 50 mV above VDD before the tail opened, which pushes stage 2 the wrong way (misses decided as
* matches at ss). A half-width PMOS with source and drain on the other side has the same gate-to-drain
* charge (half the channel plus one overlap, on or off), so the kick lands on both sides alike.
XP36 orr dm orr VDD sg13_lv_pmos w=0.5u l=0.13u     $ kick dummy: half of XP26
XP37 om dr om VDD sg13_lv_pmos w=0.5u l=0.13u       $ kick dummy: half of XP27
* OUTPUT LATCH
* MATCH = not(orr and b), b = not(om and MATCH). om and orr each drive one equal gate with its NMOS
* at VSS: unequal loads here gave 60 mV of offset.
* MATCH is cleared while SLEN is high and LAT still low, from the searchlines' rise until the amplifier fires,
* and by SRST in reset. SRST's pulse alone, self-timed and 0.89 V high at ss, -40 C, dipped a set MATCH only to
* 0.47 V, and the hold device restored it.
XP30 MATCH orr VDD VDD sg13_lv_pmos w=1u l=0.13u $ drives one gate and 5 fF
XP31 MATCH b h VDD sg13_lv_pmos w=0.15u l=0.13u    $ hold, weak: SRST overrides it
XP38 h SLEN VDD VDD sg13_lv_pmos w=0.3u l=0.13u    $ hold cut while searching: orr drives a match
XN35 MATCH SLEN c1 VSS sg13_lv_nmos w=0.3u l=0.13u $ search clear
XN36 c1 latb VSS VSS sg13_lv_nmos w=0.3u l=0.13u   $ search clear, off once LAT rises
XN30 m1 orr VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XN31 MATCH b m1 VSS sg13_lv_nmos w=0.3u l=0.13u
XN33 MATCH SRST VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ clear, 8 times XP31
XP32 b om VDD VDD sg13_lv_pmos w=1u l=0.13u      $ matches XP30
XP33 b MATCH VDD VDD sg13_lv_pmos w=0.3u l=0.13u   $ hold
XN32 m2 om VSS VSS sg13_lv_nmos w=0.5u l=0.13u     $ matches XN30
XN34 b MATCH m2 VSS sg13_lv_nmos w=0.3u l=0.13u
.ends
