* Clocked comparator

.subckt comparator INP INN CLK DEC VDD VSS

* Integrate the input difference on di1 and di2
* The pair has no clocked tail. Its sources stay at VSS and its channels stay in
* saturation through the decision, so almost no charge kicks back onto the divider tap.
XMINP di1 INP VSS VSS sg13_lv_nmos w=0.5u l=6u    ; 3 um2 of gate for a Vt sigma near 3 mV, long so the reset current stays near 2.5 uA
XMINN di2 INN VSS VSS sg13_lv_nmos w=0.5u l=6u    ; matched to XMINP
XMR1 di1 CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u   ; holds di1 at VDD against the pair current while CLK is low
XMR2 di2 CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u   ; matched to XMR1

* Invert the clock for the latch tail
XMCN clkb CLK VSS VSS sg13_lv_nmos w=1u l=0.13u    ; fast fall so the latch tail opens with the clock edge
XMCP clkb CLK VDD VDD sg13_lv_pmos w=1u l=0.13u    ; drives the tail gate and two reset gates

* Regenerate
XMT2 t clkb VDD VDD sg13_lv_pmos w=0.5u l=0.3u     ; latch tail, moderate so the latch waits for di to fall and the pair gain grows
XMLP1 o1 o2 t VDD sg13_lv_pmos w=0.5u l=0.3u       ; longer than minimum to reduce its Vt mismatch
XMLP2 o2 o1 t VDD sg13_lv_pmos w=0.5u l=0.3u       ; matched to XMLP1
XMLN1 o1 o2 VSS VSS sg13_lv_nmos w=0.5u l=0.3u     ; longer than minimum to reduce its Vt mismatch
XMLN2 o2 o1 VSS VSS sg13_lv_nmos w=0.5u l=0.3u     ; matched to XMLN1
XMD1 o1 di1 VSS VSS sg13_lv_nmos w=1u l=0.5u       ; releases o1 as di1 falls, 0.5 um2 keeps its mismatch small behind the pair gain
XMD2 o2 di2 VSS VSS sg13_lv_nmos w=1u l=0.5u       ; matched to XMD1

* Clear the latch while CLK is low
XMRO1 o1 clkb VSS VSS sg13_lv_nmos w=0.3u l=0.13u  ; pulls o1 down as the tail closes, so the tail node is not kicked above VDD
XMRO2 o2 clkb VSS VSS sg13_lv_nmos w=0.3u l=0.13u  ; matched to XMRO1
XCT t VSS cap_cmim w=3u l=3u                      ; 13.5 fF absorbs the tail gate kick when the tail closes

* Buffer the latch outputs with equal loads
XMIN1 p1 o1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u    ; small, o1 and o2 must stay lightly and equally loaded
XMIP1 p1 o1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u    ; small for the same reason
XMIN2 p2 o2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u    ; matched to XMIN1, the held state must not load o1 and o2 unequally
XMIP2 p2 o2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u    ; matched to XMIP1

* Hold the decision in a NAND latch
XMLP3 q p1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u     ; sets q within about 100 ps
XMLP4 q qb VDD VDD sg13_lv_pmos w=0.3u l=0.13u     ; holding device, narrow to couple little of the qb edge into q
XMLN3 q qb l1 VSS sg13_lv_nmos w=0.15u l=0.13u     ; minimum width for the same reason
XMLN4 l1 p1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u    ; lower device of the stack
XMK1 l1 q VSS VSS sg13_lv_nmos w=0.15u l=0.3u      ; weak keeper, holds l1 at VSS while q is high so a repeated set cannot kick it below VSS
XMLP5 qb p2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u    ; mirror of XMLP3
XMLP6 qb q VDD VDD sg13_lv_pmos w=0.3u l=0.13u     ; mirror of XMLP4
XMLN5 qb q l2 VSS sg13_lv_nmos w=0.15u l=0.13u     ; mirror of XMLN3
XMLN6 l2 p2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u    ; mirror of XMLN4
XMK2 l2 qb VSS VSS sg13_lv_nmos w=0.15u l=0.3u     ; mirror of XMK1

* Drive the output
XMBN DEC qb VSS VSS sg13_lv_nmos w=0.5u l=0.13u    ; drives one standard-cell input plus wire, about 10 fF
XMBP DEC qb VDD VDD sg13_lv_pmos w=1u l=0.13u      ; twice the nmos width for balanced edges
XMDN qd q VSS VSS sg13_lv_nmos w=0.5u l=0.13u      ; dummy inverter, gives q the same load as qb
XMDP qd q VDD VDD sg13_lv_pmos w=1u l=0.13u        ; dummy inverter

* Add estimated wire loads
* These values are estimates for a compact layout, not extracted.
CWDI1 di1 VSS 0.5f
CWDI2 di2 VSS 0.5f
CWO1 o1 VSS 2f   ; latch pair to its reset device and buffer, about 15 um; at 0.5 fF the regeneration outran ngspice at ff_cold
CWO2 o2 VSS 2f   ; matched to CWO1
CWP1 p1 VSS 0.5f
CWP2 p2 VSS 0.5f
CWQ q VSS 0.5f
CWQB qb VSS 0.5f
CWDEC DEC VSS 1f

.ends comparator
