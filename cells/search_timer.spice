.subckt search_timer CLK RST_N SEARCHQ WEQ LAT PRE SRST SLEN START EMP WLEN OPEN VDD VSS

* REQUEST DECODE
* Static before the edge: the capture latches hold SEARCHQ and WEQ from before the edge until OPEN rises.
XMA1N SOKB SEARCHQ SOKM VSS sg13_lv_nmos w=0.5u l=0.13u
XMA2N SOKM RST_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMA1P SOKB SEARCHQ VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMA2P SOKB RST_N VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMA3N SOK SOKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMA3P SOK SOKB VDD VDD sg13_lv_pmos w=1u l=0.13u
XMA4N WOKB WEQ WOKM VSS sg13_lv_nmos w=0.5u l=0.13u
XMA5N WOKM RST_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMA4P WOKB WEQ VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMA5P WOKB RST_N VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMA6N WOK WOKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMA6P WOK WOKB VDD VDD sg13_lv_pmos w=1u l=0.13u
XMA7N REQB SOK VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMA8N REQB WOK VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMA7P REQB SOK RQP VDD sg13_lv_pmos w=1u l=0.13u
XMA8P RQP WOK VDD VDD sg13_lv_pmos w=1u l=0.13u
XMA9N SQB SEARCHQ VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMA9P SQB SEARCHQ VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* EDGE WINDOWS
* ARM and ARMS stay high for three slow inverter delays after CLK rises: OPEN and PRE fall from CLK inside
* that window and must be held by RUN before it closes.
XMW1N CB1 CLK VSS VSS sg13_lv_nmos w=0.3u l=0.26u        $ window, 0.3 ns at tt, longer than OPEN to RUN
XMW1P CB1 CLK VDD VDD sg13_lv_pmos w=0.6u l=0.26u
XMW2N CD2 CB1 VSS VSS sg13_lv_nmos w=0.3u l=0.26u
XMW2P CD2 CB1 VDD VDD sg13_lv_pmos w=0.6u l=0.26u
XMW3N ARM CD2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMW4N ARM REQB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMW3P ARM CD2 WP1 VDD sg13_lv_pmos w=1u l=0.13u
XMW4P WP1 REQB VDD VDD sg13_lv_pmos w=1u l=0.13u
XMW5N ARMS CD2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMW6N ARMS SOKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMW5P ARMS CD2 WP2 VDD sg13_lv_pmos w=1u l=0.13u
XMW6P WP2 SOKB VDD VDD sg13_lv_pmos w=1u l=0.13u

* OPEN AND RUN
* OPEN = not (CLK and ARM, or RUN): one stage from CLK, because the capture latches must close within
* 0.15 ns of the edge at ss. RUN = not (OPEN or KILL) holds OPEN low once the window has closed.
* CLK sits on the output side of each stack, so the inner node is already low at the edge.
XMO1N OPEN CLK OM1 VSS sg13_lv_nmos w=2.5u l=0.13u       $ 40 fF: two latches, two AND gates, 20 fF of wire
XMO2N OM1 ARM VSS VSS sg13_lv_nmos w=2.5u l=0.13u
XMO3N OPEN RUN VSS VSS sg13_lv_nmos w=1u l=0.13u         $ hold only
XMO1P OPEN RUN OP1 VDD sg13_lv_pmos w=2u l=0.13u
XMO2P OP1 CLK VDD VDD sg13_lv_pmos w=2u l=0.13u          $ reopens OPEN when the cycle ends after CLK falls
XMO3P OP1 ARM VDD VDD sg13_lv_pmos w=2u l=0.13u

XMR1N RUN OPEN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMR2N RUN KILL VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMR1P RUN OPEN RP1 VDD sg13_lv_pmos w=1u l=0.13u
XMR2P RP1 KILL VDD VDD sg13_lv_pmos w=1u l=0.13u

* SENSE RESET PULSE
* SRST = (CLK and NSEEN) or not RST_N. NSEEN is low unless SOK, falls once SRST itself is seen high and
* is held low until CLK falls, so the pulse ends as soon as the line has swung, at every corner, and
* cannot repeat within one CLK high phase.
XMT1N TRB CLK TM1 VSS sg13_lv_nmos w=2.5u l=0.13u        $ TRB drives the SRST driver, 11 um
XMT2N TM1 NSEEN VSS VSS sg13_lv_nmos w=2.5u l=0.13u
XMT1P TRB CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMT2P TRB NSEEN VDD VDD sg13_lv_pmos w=3u l=0.13u        $ ends the pulse
XMH1N NSEEN SRST VSS VSS sg13_lv_nmos w=1.5u l=0.13u     $ SRST detector
XMH2N NSEEN CLK HM1 VSS sg13_lv_nmos w=0.5u l=0.13u
XMH3N HM1 SEEN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMH4N NSEEN SOKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMH1P NSEEN SRST HP1 VDD sg13_lv_pmos w=1u l=0.13u
XMH4P HP1 SOKB HP2 VDD sg13_lv_pmos w=1u l=0.13u
XMH2P HP2 CLK VDD VDD sg13_lv_pmos w=1u l=0.13u
XMH3P HP2 SEEN VDD VDD sg13_lv_pmos w=1u l=0.13u
XMH5N SEEN NSEEN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMH5P SEEN NSEEN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMS1N SRST TRB SM1 VSS sg13_lv_nmos w=4u l=0.13u         $ 16 reset gates, wire, SLEN and START inputs
XMS2N SM1 RST_N VSS VSS sg13_lv_nmos w=8u l=0.13u        $ static gate: width costs no switching
XMS1P SRST TRB VDD VDD sg13_lv_pmos w=7u l=0.13u         $ edge to SRST high 0.10 ns at tt, 0.15 at ss
XMS2P SRST RST_N VDD VDD sg13_lv_pmos w=0.5u l=0.13u     $ static hold in reset

* PRECHARGE
* PRE = not (CLK and ARMS, or RUN and NPRET), NPRET = not (SQB or DONE and LAT seen low): PRE falls from CLK
* in one stage, stays high in a write, and returns high only once LAT is low.
XMP1N PRE CLK PM1 VSS sg13_lv_nmos w=4u l=0.13u          $ 88 fF: 16 precharge and bleed gates, wire
XMP2N PM1 ARMS VSS VSS sg13_lv_nmos w=4u l=0.13u
XMP3N PRE RUN PM2 VSS sg13_lv_nmos w=1u l=0.13u          $ hold only
XMP4N PM2 NPRET VSS VSS sg13_lv_nmos w=1u l=0.13u
XMP1P PP1 CLK VDD VDD sg13_lv_pmos w=4u l=0.13u          $ precharge return after CLK falls (ss)
XMP2P PP1 ARMS VDD VDD sg13_lv_pmos w=4u l=0.13u         $ precharge return while CLK is high (tt, ff)
XMP3P PRE RUN PP1 VDD sg13_lv_pmos w=1u l=0.13u          $ static in reset
XMP4P PRE NPRET PP1 VDD sg13_lv_pmos w=4u l=0.13u
XMQ1N NPRET SQB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMQ2N NPRET DONE QM1 VSS sg13_lv_nmos w=1u l=0.13u       $ LAT low to PRE high, on the period path
XMQ3N QM1 LATX VSS VSS sg13_lv_nmos w=1u l=0.13u
XMQ1P NPRET SQB QP1 VDD sg13_lv_pmos w=0.5u l=0.13u
XMQ2P QP1 DONE VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMQ3P QP1 LATX VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* SEARCHLINE ENABLE AND START
* SLEN = START = not (SRST or Z), Z = PRE seen high or DONE: both rise only after SRST has fallen with
* PRE low, and fall at DONE. Z takes the decision from DRB, one stage ahead of the DONE latch.
* Z falls only after PRE, so its pull-down is on the edge-to-SLEN path: at 1 um a device SLEN rose
* 0.09 ns late.
XMZ4N PREX PRE VSS VSS sg13_lv_nmos w=0.7u l=0.13u
XMZ4P PREX PRE VDD VDD sg13_lv_pmos w=1.4u l=0.13u
XMZ5N Z PREX ZM1 VSS sg13_lv_nmos w=2.5u l=0.13u         $ PRE low to Z low, on the edge-to-SLEN path
XMZ6N ZM1 DONEB ZM2 VSS sg13_lv_nmos w=2.5u l=0.13u
XMZ7N ZM2 DRB VSS VSS sg13_lv_nmos w=2.5u l=0.13u
XMZ5P Z PREX VDD VDD sg13_lv_pmos w=1u l=0.13u
XMZ6P Z DONEB VDD VDD sg13_lv_pmos w=1u l=0.13u
XMZ7P Z DRB VDD VDD sg13_lv_pmos w=2.5u l=0.13u          $ DONE to SLEN and START low
XML1N SLEN SRST VSS VSS sg13_lv_nmos w=0.7u l=0.13u      $ hold while SRST is high
XML2N SLEN Z VSS VSS sg13_lv_nmos w=2.5u l=0.13u         $ DONE to SLEN low
XML1P SLEN SRST LP1 VDD sg13_lv_pmos w=10u l=0.13u       $ 98 fF: 16 searchline drivers and sense amplifiers
XML2P LP1 Z VDD VDD sg13_lv_pmos w=10u l=0.13u
XMK1N START SRST VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMK2N START Z VSS VSS sg13_lv_nmos w=1u l=0.13u
XMK1P START SRST KP1 VDD sg13_lv_pmos w=4u l=0.13u       $ delay line input, 9 fF
XMK2P KP1 Z VDD VDD sg13_lv_pmos w=4u l=0.13u

* DECISION REPLICA
* DONE follows LAT by four inverters and a NAND latch, at least the sense amplifiers' resolution
* time, and DRB drops out with LAT, so the latch is free again as soon as LAT is low.
XMD0N LATX LAT VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMD0P LATX LAT VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XMD1N LD1 LAT VSS VSS sg13_lv_nmos w=1u l=0.13u
XMD1P LD1 LAT VDD VDD sg13_lv_pmos w=1u l=0.13u
XMD2N LD2 LD1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMD2P LD2 LD1 VDD VDD sg13_lv_pmos w=2u l=0.13u          $ with DRB and the latch, 0.35 ns at ss
* With stage 1's clamp the sense amplifiers decide 0.77 to 0.83 ns after LAT at ss, after LAT's 0.8 ns
* high phase with two inverters here; these two hold LAT high 0.27 ns longer (1.07 ns at ss).
XMD3N LD3 LD2 VSS VSS sg13_lv_nmos w=0.3u l=0.5u         $ long channel: delay, not drive
XMD3P LD3 LD2 VDD VDD sg13_lv_pmos w=0.6u l=0.5u
XMD4N LD4 LD3 VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XMD4P LD4 LD3 VDD VDD sg13_lv_pmos w=0.6u l=0.5u
XMDR1N DRB LAT DRM VSS sg13_lv_nmos w=0.5u l=0.13u
XMDR2N DRM LD4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMDR1P DRB LAT VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMDR2P DRB LD4 VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* EMPTYING PULSE
* EMP = DONE and LAT low: it rises once LAT has fallen after a decision and falls when OPEN clears DONE. Each
* word cuts its emptying path with PRE's own inverter, so the lines are emptied from LAT's fall until PRE rises
* and the pulse needs no timed end. A pulse timed to end before PRE rises emptied no line: PRE starts to rise
* 0.10 to 0.23 ns after LAT falls. ED1 has its own inverter on LAT, so PRE's return keeps its timing.
XMF1N ED1 LAT VSS VSS sg13_lv_nmos w=0.3u l=0.13u        $ 1.5 um on LAT's 136 fF, about 1 ps on its fall
XMF1P ED1 LAT VDD VDD sg13_lv_pmos w=1.2u l=0.13u        $ skewed: ED1 rises while LAT passes half the supply
XMF5N EMPB ED1 FM1 VSS sg13_lv_nmos w=2u l=0.13u         $ starts the pulse: EMPB falls into 9 fF
XMF6N FM1 DONE VSS VSS sg13_lv_nmos w=2u l=0.13u
XMF5P EMPB ED1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u       $ ends the pulse with LAT's rise, untimed
XMF6P EMPB DONE VDD VDD sg13_lv_pmos w=0.3u l=0.13u      $ ends it when OPEN clears DONE, untimed
XMF7N EMP EMPB VSS VSS sg13_lv_nmos w=1u l=0.13u         $ untimed fall
XMF7P EMP EMPB VDD VDD sg13_lv_pmos w=5u l=0.13u         $ 60 fF: 32 emptying gates and 20 fF of wire

* DONE LATCH
* Set by DRB low, cleared while OPEN is high.
XMN1N DONE DRB NM1 VSS sg13_lv_nmos w=1u l=0.13u
XMN2N NM1 DONEB VSS VSS sg13_lv_nmos w=1u l=0.13u
XMN1P DONE DRB VDD VDD sg13_lv_pmos w=1u l=0.13u
XMN2P DONE DONEB VDD VDD sg13_lv_pmos w=1u l=0.13u
XMN3N DONEB DONE NM2 VSS sg13_lv_nmos w=0.5u l=0.13u
XMN4N NM2 OPENX VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMN3P DONEB DONE VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMN4P DONEB OPENX VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* WRITE PULSE
* WLEN = WEQ and OPEN seen low and OPEN seen low a while and not WDONE. WDONE is latched from WLEN delayed by
* five long-channel inverters (WDS drops with WLEN), so WLEN is a self-timed pulse that starts only after the
* latches closed. ODL holds WLEN's start back so that an address let through when OPEN reopened late, after a
* search at code 7, reaches the wordline gates first; OPENX alone ends WLEN's window at once when OPEN reopens.
XMV0N OPENX OPEN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMV0P OPENX OPEN VDD VDD sg13_lv_pmos w=1u l=0.13u
XMV6N OD1 OPENX VSS VSS sg13_lv_nmos w=0.3u l=0.5u       $ long channel: 0.5 ns at the slow Liberty
XMV6P OD1 OPENX VDD VDD sg13_lv_pmos w=0.6u l=0.5u
XMV7N ODL OD1 VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XMV7P ODL OD1 VDD VDD sg13_lv_pmos w=0.6u l=0.5u
XMV1N WLENB WEQ VM1 VSS sg13_lv_nmos w=1u l=0.13u
XMV2N VM1 OPENX VM2 VSS sg13_lv_nmos w=1u l=0.13u
XMV8N VM2 ODL VM3 VSS sg13_lv_nmos w=1u l=0.13u
XMV3N VM3 NWDONE VSS VSS sg13_lv_nmos w=1u l=0.13u
XMV1P WLENB WEQ VDD VDD sg13_lv_pmos w=1u l=0.13u
XMV2P WLENB OPENX VDD VDD sg13_lv_pmos w=1u l=0.13u
XMV8P WLENB ODL VDD VDD sg13_lv_pmos w=1u l=0.13u
XMV3P WLENB NWDONE VDD VDD sg13_lv_pmos w=1u l=0.13u
XMV4N WLEN WLENB VSS VSS sg13_lv_nmos w=1u l=0.13u       $ one cell input and 10 fF
XMV4P WLEN WLENB VDD VDD sg13_lv_pmos w=2u l=0.13u
XMV5N WLENX WLEN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMV5P WLENX WLEN VDD VDD sg13_lv_pmos w=1u l=0.13u
XMG1N WD1 WLEN VSS VSS sg13_lv_nmos w=0.3u l=0.42u       $ write time, 0.8 ns at tt
XMG1P WD1 WLEN VDD VDD sg13_lv_pmos w=0.6u l=0.42u
XMG2N WD2 WD1 VSS VSS sg13_lv_nmos w=0.3u l=0.42u
XMG2P WD2 WD1 VDD VDD sg13_lv_pmos w=0.6u l=0.42u
XMG3N WD3 WD2 VSS VSS sg13_lv_nmos w=0.3u l=0.42u
XMG3P WD3 WD2 VDD VDD sg13_lv_pmos w=0.6u l=0.42u
XMG4N WD4 WD3 VSS VSS sg13_lv_nmos w=0.3u l=0.42u
XMG4P WD4 WD3 VDD VDD sg13_lv_pmos w=0.6u l=0.42u
XMG5N WD5 WD4 VSS VSS sg13_lv_nmos w=0.3u l=0.42u
XMG5P WD5 WD4 VDD VDD sg13_lv_pmos w=0.6u l=0.42u
XMWR1N WDS WLENX VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMWR2N WDS WD5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMWR1P WDS WLENX WRP VDD sg13_lv_pmos w=1u l=0.13u
XMWR2P WRP WD5 VDD VDD sg13_lv_pmos w=1u l=0.13u
XMU1N WDONE OPEN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMU2N WDONE NWDONE VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMU1P WDONE OPEN UP1 VDD sg13_lv_pmos w=1u l=0.13u
XMU2P UP1 NWDONE VDD VDD sg13_lv_pmos w=1u l=0.13u
XMU3N NWDONE WDONE VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMU4N NWDONE WDS VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMU3P NWDONE WDONE UP2 VDD sg13_lv_pmos w=1u l=0.13u
XMU4P UP2 WDS VDD VDD sg13_lv_pmos w=1u l=0.13u

* END OF OPERATION
* KILL = search done with PRE back high, or write done with WLEN seen low, or RST_N low.
XME1N ENDSB DONE EM1 VSS sg13_lv_nmos w=0.5u l=0.13u
XME2N EM1 PRE VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XME1P ENDSB DONE VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XME2P ENDSB PRE VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XME3N ENDWB WDONE EM2 VSS sg13_lv_nmos w=0.5u l=0.13u
XME4N EM2 WLENX VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XME3P ENDWB WDONE VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XME4P ENDWB WLENX VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMZ1N KILL ENDSB KM1 VSS sg13_lv_nmos w=0.5u l=0.13u
XMZ2N KM1 ENDWB KM2 VSS sg13_lv_nmos w=0.5u l=0.13u
XMZ3N KM2 RST_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMZ1P KILL ENDSB VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMZ2P KILL ENDWB VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMZ3P KILL RST_N VDD VDD sg13_lv_pmos w=0.5u l=0.13u

.ends search_timer
