* Clocked comparator

.subckt comparator INP INN CLK DEC VDD VSS

* Local rail
* Every lv device of the comparator sits on vl, about 0.1 V below VDD, so the clock kicks
* on its inner nodes stay within 1.32 V at the 1.32 V corners. The drop follows the
* comparator's own current of 5 to 10 uA.
XMS vl VSS VDD VDD sg13_hv_pmos w=0.7u l=0.4u       ; about 13 kohm on, drops 0.09 to 0.13 V over the corners
XCL vl VSS cap_cmim w=36u l=36u                     ; 1.9 pF holds the ripple of each decision near 50 mV

* Receive the clock
* CMP_CLK comes from a kit buffer on VDDD and meets only hv gates here.
XMCRN clkb CLK VSS VSS sg13_hv_nmos w=0.6u l=0.45u  ; opens the latch tail about 0.7 ns after CLK at ss_cold
XMCRP clkb CLK vl vl sg13_hv_pmos w=0.6u l=0.4u     ; source on vl, off while CLK is at VDDD
XCKB clkb VSS cap_cmim w=3.2u l=3.2u                ; 15 fF keeps the CLK edge coupled through the receiver within 40 mV

* Integrate the input difference on di1 and di2
* The pair has no clocked tail. Its sources stay at VSS and its channels stay in
* saturation through the decision, so almost no charge kicks back onto the divider tap.
XMINP di1 INP VSS VSS sg13_lv_nmos w=0.5u l=6u      ; 3 um2 of gate for a Vt sigma near 3 mV, long so the reset current stays near 2.5 uA
XMINN di2 INN VSS VSS sg13_lv_nmos w=0.5u l=6u      ; matched to XMINP
XMR1 di1 CLK vl vl sg13_hv_pmos w=0.6u l=0.4u       ; releases di1 on the CLK edge itself, holds it within 0.1 V of vl against the pair current
XMR2 di2 CLK vl vl sg13_hv_pmos w=0.6u l=0.4u       ; matched to XMR1

* Regenerate
XMT2 t clkb vl vl sg13_lv_pmos w=0.5u l=0.3u        ; latch tail, moderate so the latch waits for di to fall and the pair gain grows
XMLP1 o1 o2 t vl sg13_lv_pmos w=0.5u l=0.3u         ; longer than minimum to reduce its Vt mismatch
XMLP2 o2 o1 t vl sg13_lv_pmos w=0.5u l=0.3u         ; matched to XMLP1
XMLN1 o1 o2 VSS VSS sg13_lv_nmos w=0.5u l=0.3u      ; longer than minimum to reduce its Vt mismatch
XMLN2 o2 o1 VSS VSS sg13_lv_nmos w=0.5u l=0.3u      ; matched to XMLN1
XMD1 o1 di1 VSS VSS sg13_lv_nmos w=1u l=0.5u        ; releases o1 as di1 falls, 0.5 um2 keeps its mismatch small behind the pair gain
XMD2 o2 di2 VSS VSS sg13_lv_nmos w=1u l=0.5u        ; matched to XMD1

* Clear the latch while CLK is low
XMRO1 o1 clkb VSS VSS sg13_lv_nmos w=0.3u l=0.13u   ; pulls o1 down as the tail closes, so the tail node is not kicked above vl
XMRO2 o2 clkb VSS VSS sg13_lv_nmos w=0.3u l=0.13u   ; matched to XMRO1
XCT t VSS cap_cmim w=3u l=3u                        ; 13.5 fF absorbs the tail gate kick when the tail closes

* Buffer the latch outputs with equal loads
XMIN1 p1 o1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u     ; small, o1 and o2 must stay lightly and equally loaded
XMIP1 p1 o1 vl vl sg13_lv_pmos w=0.5u l=0.13u       ; small for the same reason
XMIN2 p2 o2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u     ; matched to XMIN1, the held state must not load o1 and o2 unequally
XMIP2 p2 o2 vl vl sg13_lv_pmos w=0.5u l=0.13u       ; matched to XMIP1

* Hold the decision in a NAND latch
XMLP3 q p1 vl vl sg13_lv_pmos w=0.5u l=0.13u        ; sets q within about 100 ps
XMLP4 q qb vl vl sg13_lv_pmos w=0.3u l=0.13u        ; holding device, narrow to couple little of the qb edge into q
XMLN3 q qb l1 VSS sg13_lv_nmos w=0.15u l=0.13u      ; minimum width for the same reason
XMLN4 l1 p1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u     ; lower device of the stack
XMK1 l1 q VSS VSS sg13_lv_nmos w=0.15u l=0.3u       ; weak keeper, holds l1 at VSS while q is high so a repeated set cannot kick it below VSS
XMLP5 qb p2 vl vl sg13_lv_pmos w=0.5u l=0.13u       ; mirror of XMLP3
XMLP6 qb q vl vl sg13_lv_pmos w=0.3u l=0.13u        ; mirror of XMLP4
XMLN5 qb q l2 VSS sg13_lv_nmos w=0.15u l=0.13u      ; mirror of XMLN3
XMLN6 l2 p2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u     ; mirror of XMLN4
XMK2 l2 qb VSS VSS sg13_lv_nmos w=0.15u l=0.3u      ; mirror of XMK1

* Drive the output
* DEC swings to vl and feeds a kit buffer on VDDD, whose input threshold sits near half of VDDD.
XMBN DEC qb VSS VSS sg13_lv_nmos w=0.5u l=0.13u     ; drives one standard-cell input plus wire, about 10 fF
XMBP DEC qb vl vl sg13_lv_pmos w=1u l=0.13u         ; twice the nmos width for balanced edges
XMDN qd q VSS VSS sg13_lv_nmos w=0.5u l=0.13u       ; dummy inverter, gives q the same load as qb
XMDP qd q vl vl sg13_lv_pmos w=1u l=0.13u           ; dummy inverter

* Add estimated wire loads
* These values are estimates for a compact layout, not extracted.
CWDI1 di1 VSS 0.5f
CWDI2 di2 VSS 0.5f
CWO1 o1 VSS 0.5f
CWO2 o2 VSS 0.5f
CWP1 p1 VSS 0.5f
CWP2 p2 VSS 0.5f
CWQ q VSS 0.5f
CWQB qb VSS 0.5f
CWCLKB clkb VSS 0.5f
CWDEC DEC VSS 1f

.ends comparator
