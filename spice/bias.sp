* bias generator
.subckt bias VIN VSS VREF ENB ITAIL IUNIT IBIAS2 IBIAS3 IBIASC IBIASL IBIASV

* Every current source is a self-cascode: a long lower device under an upper one of 16x
* (NMOS) or 40x (PMOS) its W/L, on the same gate. The lower device sits near 0.1 V, so the
* NMOS sinks hold their value down to 0.2 V, about what the PMOS loads leave at VIN = 1.4 V.

* PTAT CORE
XP1L p1 VP VIN VIN sg13_hv_pmos w=4u l=4u ng=1          ; PMOS unit, 0.5 uA, long and square for matching
XP1U VN VP p1 VIN sg13_hv_pmos w=40u l=1u ng=4
XP2L p2 VP VIN VIN sg13_hv_pmos w=4u l=4u ng=1
XP2U VP VP p2 VIN sg13_hv_pmos w=40u l=1u ng=4
XN1L n1 VN VSS VSS sg13_hv_nmos w=5u l=2u ng=1          ; NMOS unit, 0.5 uA in moderate inversion
XN1U VN VN n1 VSS sg13_hv_nmos w=80u l=2u ng=8          ; long for output resistance
XN2L n2 VN RS VSS sg13_hv_nmos w=40u l=2u ng=8          ; K = 8
XN2U VP VN n2 VSS sg13_hv_nmos w=640u l=2u ng=64

* 11 segments, the same as in the unit-current resistor
XRC1 RS rc1 VSS rppd w=0.5u l=25u b=0
XRC2 rc1 rc2 VSS rppd w=0.5u l=25u b=0
XRC3 rc2 rc3 VSS rppd w=0.5u l=25u b=0
XRC4 rc3 rc4 VSS rppd w=0.5u l=25u b=0
XRC5 rc4 rc5 VSS rppd w=0.5u l=25u b=0
XRC6 rc5 rc6 VSS rppd w=0.5u l=25u b=0
XRC7 rc6 rc7 VSS rppd w=0.5u l=25u b=0
XRC8 rc7 rc8 VSS rppd w=0.5u l=25u b=0
XRC9 rc8 rc9 VSS rppd w=0.5u l=25u b=0
XRC10 rc9 rc10 VSS rppd w=0.5u l=25u b=0
XRC11 rc10 VSS VSS rppd w=0.5u l=25u b=0

* PTAT OUTPUTS
XTAILL t1 VN VSS VSS sg13_hv_nmos w=10u l=2u ng=2       ; 2 units, 1 uA
XTAILU ITAIL VN t1 VSS sg13_hv_nmos w=160u l=2u ng=16
XB2L b2 VP VIN VIN sg13_hv_pmos w=16u l=4u ng=4         ; 4 units, 2 uA
XB2U IBIAS2 VP b2 VIN sg13_hv_pmos w=160u l=1u ng=16
XB3L b3 VP VIN VIN sg13_hv_pmos w=16u l=4u ng=4         ; 4 units, 2 uA
XB3U IBIAS3 VP b3 VIN sg13_hv_pmos w=160u l=1u ng=16
XBCL bc VP VIN VIN sg13_hv_pmos w=8u l=4u ng=2          ; 2 units, 1 uA
XBCU IBIASC VP bc VIN sg13_hv_pmos w=80u l=1u ng=8
XBLL bl VP VIN VIN sg13_hv_pmos w=4u l=8u ng=1          ; half unit, 0.25 uA for the light-load flag
XBLU IBIASL VP bl VIN sg13_hv_pmos w=40u l=2u ng=4
XBVL bv VP VIN VIN sg13_hv_pmos w=16u l=4u ng=4         ; 4 units, 2 uA for the copy of gain2 in CAL
XBVU IBIASV VP bv VIN sg13_hv_pmos w=160u l=1u ng=16

* VREF AMPLIFIER
XTL s1 VP VIN VIN sg13_hv_pmos w=4u l=8u ng=1           ; half unit, 0.25 uA
XTU PAIR VP s1 VIN sg13_hv_pmos w=40u l=2u ng=4
XPA DA VREF PAIR PAIR sg13_hv_pmos w=20u l=2u ng=2      ; weak inversion keeps PAIR near 1.2 V at ss and -20 C
XPB DB FORCED PAIR PAIR sg13_hv_pmos w=20u l=2u ng=2
XNA DA DA VSS VSS sg13_hv_nmos w=4u l=4u ng=1           ; 0.125 uA, long for matching
XNB DB DB VSS VSS sg13_hv_nmos w=4u l=4u ng=1
XNC GP DB VSS VSS sg13_hv_nmos w=4u l=4u ng=1
XND PM DA VSS VSS sg13_hv_nmos w=4u l=4u ng=1
XPMD PM PM VIN VIN sg13_hv_pmos w=4u l=4u ng=1          ; 0.125 uA, long for matching
XPMC GP PM VIN VIN sg13_hv_pmos w=4u l=4u ng=1

* The pass stage gains VREF/(n Vt), about 14, so it is split from GP by a Miller capacitor.
XCM GP FORCED cap_cmim w=26u l=26u                      ; 1 pF, unity gain near 0.5 MHz

* UNIT CURRENT
XQL q1 GP VIN VIN sg13_hv_pmos w=8u l=4u ng=2           ; 2 units, 1 uA into the resistor
XQU FORCED GP q1 VIN sg13_hv_pmos w=80u l=1u ng=8
XCL c1 GP VIN VIN sg13_hv_pmos w=4u l=4u ng=1           ; 1 unit, 0.5 uA copy
XCU VU GP c1 VIN sg13_hv_pmos w=40u l=1u ng=4
XUL u1 VU VSS VSS sg13_hv_nmos w=5u l=2u ng=1           ; 1 unit
XUU VU VU u1 VSS sg13_hv_nmos w=80u l=2u ng=8
XIUL i1 VU VSS VSS sg13_hv_nmos w=10u l=2u ng=2         ; 2 units, 1 uA
XIUU IUNIT VU i1 VSS sg13_hv_nmos w=160u l=2u ng=16

* 39 segments, 500 k
XRU1 FORCED ru1 VSS rppd w=0.5u l=25u b=0
XRU2 ru1 ru2 VSS rppd w=0.5u l=25u b=0
XRU3 ru2 ru3 VSS rppd w=0.5u l=25u b=0
XRU4 ru3 ru4 VSS rppd w=0.5u l=25u b=0
XRU5 ru4 ru5 VSS rppd w=0.5u l=25u b=0
XRU6 ru5 ru6 VSS rppd w=0.5u l=25u b=0
XRU7 ru6 ru7 VSS rppd w=0.5u l=25u b=0
XRU8 ru7 ru8 VSS rppd w=0.5u l=25u b=0
XRU9 ru8 ru9 VSS rppd w=0.5u l=25u b=0
XRU10 ru9 ru10 VSS rppd w=0.5u l=25u b=0
XRU11 ru10 ru11 VSS rppd w=0.5u l=25u b=0
XRU12 ru11 ru12 VSS rppd w=0.5u l=25u b=0
XRU13 ru12 ru13 VSS rppd w=0.5u l=25u b=0
XRU14 ru13 ru14 VSS rppd w=0.5u l=25u b=0
XRU15 ru14 ru15 VSS rppd w=0.5u l=25u b=0
XRU16 ru15 ru16 VSS rppd w=0.5u l=25u b=0
XRU17 ru16 ru17 VSS rppd w=0.5u l=25u b=0
XRU18 ru17 ru18 VSS rppd w=0.5u l=25u b=0
XRU19 ru18 ru19 VSS rppd w=0.5u l=25u b=0
XRU20 ru19 ru20 VSS rppd w=0.5u l=25u b=0
XRU21 ru20 ru21 VSS rppd w=0.5u l=25u b=0
XRU22 ru21 ru22 VSS rppd w=0.5u l=25u b=0
XRU23 ru22 ru23 VSS rppd w=0.5u l=25u b=0
XRU24 ru23 ru24 VSS rppd w=0.5u l=25u b=0
XRU25 ru24 ru25 VSS rppd w=0.5u l=25u b=0
XRU26 ru25 ru26 VSS rppd w=0.5u l=25u b=0
XRU27 ru26 ru27 VSS rppd w=0.5u l=25u b=0
XRU28 ru27 ru28 VSS rppd w=0.5u l=25u b=0
XRU29 ru28 ru29 VSS rppd w=0.5u l=25u b=0
XRU30 ru29 ru30 VSS rppd w=0.5u l=25u b=0
XRU31 ru30 ru31 VSS rppd w=0.5u l=25u b=0
XRU32 ru31 ru32 VSS rppd w=0.5u l=25u b=0
XRU33 ru32 ru33 VSS rppd w=0.5u l=25u b=0
XRU34 ru33 ru34 VSS rppd w=0.5u l=25u b=0
XRU35 ru34 ru35 VSS rppd w=0.5u l=25u b=0
XRU36 ru35 ru36 VSS rppd w=0.5u l=25u b=0
XRU37 ru36 ru37 VSS rppd w=0.5u l=25u b=0
XRU38 ru37 ru38 VSS rppd w=0.5u l=25u b=0
XRU39 ru38 VSS VSS rppd w=0.5u l=25u b=0

* ENABLE
XONP ON ENB VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1
XONN ON ENB VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XOFFP VP ON VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1
XOFFG GP ON VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1
XOFFN VN ENB VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XOFFU VU ENB VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1

* START-UP
* ARM is preset high by ENB, or lifted by XLIFT when VIN ramps with ENB already low. The kick
* then holds VP low until VN is close to its final value, because a core released at a few
* nanoamperes crawls up for tens of microseconds. Nothing sets ARM again while ENB stays low,
* so recovery from a supply dip relies on lshift_up holding ENB high while RSTB is low.
XPRESET ARM ON VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1
XLIFT VIN ARM cap_cmim w=8u l=8u                        ; 100 fF, a few times the load on ARM
XFLAG ARM VN VSS VSS sg13_hv_nmos w=1u l=8u ng=1        ; 30 nA at the final VN
XKICK VP ARM kick VSS sg13_hv_nmos w=1u l=10u ng=1      ; long, 2.5 uA at VIN = 1.4 V and 14 uA at 3.3 V
XKICKON kick ON VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1

* WIRE LOADS
CW1 VP VSS 20f
CW2 VN VSS 10f
CW3 GP VSS 5f
CW4 FORCED VSS 5f
CW5 VU VSS 5f
CW6 ITAIL VSS 5f
CW7 IUNIT VSS 5f
CW8 IBIAS2 VSS 5f
CW9 IBIAS3 VSS 5f
CW10 IBIASL VSS 5f
CW11 IBIASV VSS 5f
.ends bias
