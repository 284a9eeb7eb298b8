* Residual comparator, FB against REFI at the error amplifier's gates
.subckt rcomp VIN VSS FB REFI IUNIT AZ AZB UP UPB WIDE WIDEB STROBE OUT ENB

* SENSE = not AZ and not ENB, ZERO = not UP and not SENSE
* Every round opens on +0.5 LSB, so at the end of auto-zero UP rises and ZERO falls before AZ falls
* and SENSE rises, and at its start ZERO rises only once SENSE has fallen. G1 is therefore never on
* REFI and FB at once, and it stays on REFI while disabled. The pull-downs are weak, so the
* switches open over 10 to 30 ns and their channel charge divides as the capacitances do.
XPS1 SP AZ VIN VIN sg13_hv_pmos w=0.5u l=2u
XPS2 SENSE ENB SP VIN sg13_hv_pmos w=0.5u l=2u
XNS1 SENSE AZ VSS VSS sg13_hv_nmos w=0.3u l=20u
XNS2 SENSE ENB VSS VSS sg13_hv_nmos w=0.3u l=20u
XPZ1 ZP UP VIN VIN sg13_hv_pmos w=0.5u l=2u
XPZ2 ZERO SENSE ZP VIN sg13_hv_pmos w=0.5u l=2u
XNZ1 ZERO UP VSS VSS sg13_hv_nmos w=0.3u l=20u
XNZ2 ZERO SENSE VSS VSS sg13_hv_nmos w=0.3u l=20u

* PTAT BIAS
* A copy of the bias block's PTAT core (K = 8, the same rppd), so the tail tracks the ea's tail.
* IBIASC is not used, because closing a switch on it moves the bias core's VP by 27 mV and VOUT
* by 16 mV. Two DAC units into NBIAS start the core. NBIAS is held low while disabled, which leaves
* PBIAS near VIN, so the mirrors come up without overshoot, and at power-off it is released only
* once ZERO has risen, so S1 is open before TAIL and VD start to fall.
XP1 PBIAS PBIAS VIN VIN sg13_hv_pmos w=2u l=1u
XP2 NBIAS PBIAS VIN VIN sg13_hv_pmos w=2u l=1u
XN1 NBIAS NBIAS VSS VSS sg13_hv_nmos w=2.5u l=1u
XN2 PBIAS NBIAS RS VSS sg13_hv_nmos w=20u l=1u ng=8
XRS RS VSS VSS rppd w=0.5u l=275u b=0 ; 143 k, 0.5 uA
XST NBIAS IUNIT CELLS VIN sg13_hv_pmos w=0.6u l=10u ng=2 ; 42 nA, adds under 4 % to the core
XOFF NBIAS ENB NOFF VSS sg13_hv_nmos w=0.5u l=0.45u
XOFFZ NOFF ZERO VSS VSS sg13_hv_nmos w=0.5u l=0.45u

* TAIL AND WELL
* The pair's well sits on a replica of TAIL, a quarter DAC unit through a device at the pair's
* current density, which is on whenever the ea is biased. At power-on the gates then see only
* their overlap as TAIL rises, not the depletion charge that a well on TAIL would move into REFI.
* PBIAS falls by about 0.5 V at power-on while TAIL and the pair's drains rise, so XCR takes back
* from REFI most of what the gates put into it, and returns it at power-off.
XPT TAIL PBIAS VIN VIN sg13_hv_pmos w=14.6u l=1u ng=8 ; 3.7 uA, centres the window on the LSB over the corners
XTK WELL IUNIT VIN VIN sg13_hv_pmos w=0.3u l=40u ; quarter unit, the only current while disabled
XRW VSS REFI WELL WELL sg13_hv_pmos w=0.3u l=3u
XCW WELL VSS cap_cmim w=18.3u l=18.3u ; 0.5 pF, holds the well while the channel forms
XCR REFI PBIAS cap_cmim w=2.8u l=2.8u ; 12 fF

* INPUT SWITCHES
* S1 closes with G1 isolated and takes its whole channel charge from FB and G1, and it opens slowly,
* so FB, the larger side, gets back most of it. The dummy's length is set so that the net charge
* into FB at either edge stays under 0.1 fC at every corner (1 fC moves VOUT by 0.33 mV).
XS1 FB SENSE G1 VSS sg13_hv_nmos w=0.3u l=0.6u ; longer than its dummy, see above
XS1D FB ZERO FB VSS sg13_hv_nmos w=0.3u l=0.45u
XS2 REFI ZERO G1 VSS sg13_hv_nmos w=0.3u l=0.45u

* INPUT PAIR
* Same current density as the ea's pair, so gm over current and the LSB track.
XM1 VD G1 TAIL WELL sg13_hv_pmos w=20u l=0.5u
XM2 VO REFI TAIL WELL sg13_hv_pmos w=20u l=0.5u

* LOADS
* VO's resistance sets the gain (100 to 150 over the corners) and, with XCVO, the time constant, so
* VO recovers from a rail within a clock.
XLD VD VD VSS VSS sg13_hv_nmos w=8u l=4u
XLO VO VD VSS VSS sg13_hv_nmos w=8u l=4u
XLH VO GO VSS VSS sg13_hv_nmos w=2u l=4u
XCVO VO VSS cap_cmim w=5u l=5u ; 37 fF, halves the noise band; the window bench reads the trips with it
XBL VO PBIAS VIN VIN sg13_hv_pmos w=2u l=1u ; 0.5 uA

* AUTO-ZERO
* The switch follows ZERO, which falls slowly, so it opens before S2 (its source sits 0.2 V higher)
* and GO is stored before G1 moves. GO takes most of its channel charge, which the dummy, closed
* by SENSE once the switch is open, takes back. The switch also holds VO at GO while disabled.
XAZ VO ZERO GO VSS sg13_hv_nmos w=0.6u l=0.45u
XAZD GO SENSE GO VSS sg13_hv_nmos w=0.3u l=1.2u ; matches GO's share of the switch's charge
XCGO GO VSS cap_cmim w=18.3u l=18.3u ; 0.5 pF

* WINDOW
* Each DAC unit is 0.5 LSB at the pair's gm when moved from one side to the other. A and H are 1.25
* units, so the narrow window stays above 0.5 LSB at fast_hot, where the pair's gm is highest
* against the ea's, and the dead band holds the carry's 0.85 LSB step with room for the noise.
* Larger cells would match better, but their gates on IUNIT kick the ea's DAC when CELLS switches. In auto-zero
* A and B sit in VD and H and K in VO, so no cell is steered while the auto-zero switch opens
* except through SENSE, and no cell node swings.
*   UP, not WIDE:  A to VO, H to VD               +1 unit
*   not UP:        H to VD                         -1 unit
*   UP, WIDE:      A and B to VO, H and K to VD    +3 units
*   not UP, WIDE:  H and K to VD                   -3 units
XCS CELLS ENB VIN VIN sg13_hv_pmos w=1u l=0.45u
XCA CELLA IUNIT CELLS VIN sg13_hv_pmos w=0.375u l=10u ; 1.25 units
XCH CELLH IUNIT CELLS VIN sg13_hv_pmos w=0.375u l=20u ; 0.625 units
XCB CELLB IUNIT CELLS VIN sg13_hv_pmos w=0.54u l=10u ng=2 ; 1.8 units
XCK CELLK IUNIT CELLS VIN sg13_hv_pmos w=0.27u l=10u ; 0.9 units
XAU CELLA UP SU VSS sg13_hv_nmos w=0.3u l=0.45u
XAS SU SENSE VO VSS sg13_hv_nmos w=0.3u l=0.45u
XAD CELLA UPB VD VSS sg13_hv_nmos w=0.3u l=0.45u
XHO CELLH ZERO VO VSS sg13_hv_nmos w=0.3u l=0.45u
XHD CELLH SENSE VD VSS sg13_hv_nmos w=0.3u l=0.45u
XBS CELLB WIDE CELLA VSS sg13_hv_nmos w=0.3u l=0.45u
XBD CELLB WIDEB VD VSS sg13_hv_nmos w=0.3u l=0.45u
XKO CELLK WIDEB VO VSS sg13_hv_nmos w=0.3u l=0.45u
XKD CELLK WIDE VD VSS sg13_hv_nmos w=0.3u l=0.45u

* LATCH PREAMP
XLT LT PBIAS VIN VIN sg13_hv_pmos w=2u l=1u ; 0.5 uA
XQ1 DL GO LT LT sg13_hv_pmos w=6u l=2.5u ; 15 um2, its offset divided by the preamp gain stays small
XQ2 DR VO LT LT sg13_hv_pmos w=6u l=2.5u
XDL DL DL VSS VSS sg13_hv_nmos w=4u l=16u
XDR DR DR VSS VSS sg13_hv_nmos w=4u l=16u

* LATCH
* OUT rises when VO ends below GO, that is when REFI - FB exceeds the threshold.
XNA P DL VSS VSS sg13_hv_nmos w=4u l=16u ; the latch offset is divided only by the preamp gain
XNB Q DR VSS VSS sg13_hv_nmos w=4u l=16u
XN3 X Y P VSS sg13_hv_nmos w=2u l=2u ; 1 um devices left 0.09 mV sigma at fast_hot
XN4 Y X Q VSS sg13_hv_nmos w=2u l=2u
XP3 X Y VIN VIN sg13_hv_pmos w=1u l=1u
XP4 Y X VIN VIN sg13_hv_pmos w=1u l=1u
XRX X STROBE VIN VIN sg13_hv_pmos w=0.5u l=0.45u
XRY Y STROBE VIN VIN sg13_hv_pmos w=0.5u l=0.45u

* OUTPUT
XPO OUT Y VIN VIN sg13_hv_pmos w=1u l=0.45u
XNO OUT Y VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XCX X VSS cap_cmim w=1.5u l=1.5u ; 3.4 fF, the output inverter's gate on Y

* WIRE LOADS
CFB FB VSS 2f
CREFI REFI VSS 5f
CG1 G1 VSS 2f
CTAIL TAIL VSS 3f
CWELL WELL VSS 5f
CVD VD VSS 2f
CVO VO VSS 3f
CGO GO VSS 2f
CPB PBIAS VSS 3f
CNB NBIAS VSS 2f
CDL DL VSS 2f
CDR DR VSS 2f
CX X VSS 1f
CY Y VSS 1f
COUT OUT VSS 5f
.ends rcomp
