* ------------------------------------------------------------------------------------------------
* HLRFF_X1.cdl: the reference paper's DNU-hardened flip-flop, revision C
* ------------------------------------------------------------------------------------------------
* ebret schematic, its own source; the layout is checked against it. The latches are the
* reference paper's (section II), made rising-edge: CKN = !CLK and CKP = !CKN, so the master is
* transparent while CLK is low. Nets inside the latches are named as in the paper, but the
* paper's Q, the net CE6 drives, is QS here, since the port Q has a driver of its own.
*
* Revision B was chosen from the study in HLRFF_X1: hardening, section 3, each variant
* extracted and struck with D and CLK from INV_X1. What it changed and why:
* - Input stage. D reaches two inverters (DN, DP) and then three, one each for the TGs to N1 and
*   N2 (DA), to N3 and N4 (DB) and the fast TG to M (DC), so that D touches gates only. A struck
*   input net overshoots its rail and opens the off TGs behind it from the source side. Split
*   three ways, one strike reaches one redundant half or M, never all of them. DC is the widest
*   (two fingers), so that in slave hold it holds M through the 1.26/1.68 fast TG, and M then
*   takes far more charge before its overshoot opens the slave TGs.
* - The TGs to N1..N4 and N7..N10 are 0.26u long, which halves what an off TG carries when a
*   struck neighbour overshoots its rail.
* - CE3 is two stacks of 1.26/1.80 in parallel, so that it restores M, and with it the
*   transparent slave, before CLK falls at the slow corner. CE1 and CE2 are 1.26/1.80, so that
*   they restore N5 and N6 before CE3 has carried a pair's error through M into the open slave.
*   CE4 and CE5 are 0.74/1.12, which restores N11 and N12 sooner and adds gate capacitance to
*   the dynamic nodes N7..N10 against coupling. CE6 is 1.26/1.80, so that it
*   overpowers the keeper on QS when a pair strike leaves N12 part-way.
* - The clock inverters are 1.11/1.68. The master's TGs and CE3 take their clock from a second
*   pair, CKN2 and CKP2, two inverters after CKN and CKP, so that the slave closes before the
*   master opens when CLK falls.
* - The slave's fast TG stands first among the slave TGs in the sticks, because QS's wire next
*   to N8 and N9 coupled a struck QS into both.
*
* Revision C (study variant c1) makes CLK to Q meet its row:
* - The slave TGs' NMOS gates, CE6's clocked PMOS and the keeper TG's PMOS take the CLK pin in
*   place of CKP, which has the same polarity. The slave opens one inverter pair sooner when CLK
*   rises and still closes before the master opens when CLK falls. The PMOS gates stay on CKN.
*   CKP now only feeds the second pair.
* - The fast slave TG is 1.26/1.26u at L 0.13u, so that QS follows M without waiting for M to
*   share its charge with N7..N10.
* - The port Q comes from one inverter on QS, 2.2/2.6u in two fingers each, and QB feeds the
*   keeper alone. The latches store the complement of D, so Q equals D.
* - In the sticks the clock chain CKN to CKP to CKN2 to CKP2 stands between CE2 and CE3, and the
*   CLK inverter stands between the slave TGs to N8 and N9, which it keeps 1.0u apart.
* The keeper's second inverter is 0.50u long, to keep it weaker than CE6.
* Stack nodes take their C-element's name: CE1N is the NMOS stack node of CE1, CE3P2A the second
* PMOS stack node of CE3's first stack.
* Ring taps: A and P are the drawn rings' area and perimeter.
.SUBCKT HLRFF_X1 CLK D Q VDD VSS
*.PININFO CLK:I D:I Q:O VDD:B VSS:B
* clock inverters: CKN for the slave, CKP, and CKN2 and CKP2 after them for the master
MNC1 CKN CLK VSS sub! sg13_lv_nmos W=1.11u L=0.13u
MPC1 CKN CLK VDD well sg13_lv_pmos W=1.68u L=0.13u
MNC2 CKP CKN VSS sub! sg13_lv_nmos W=1.11u L=0.13u
MPC2 CKP CKN VDD well sg13_lv_pmos W=1.68u L=0.13u
MNC3 CKN2 CKP VSS sub! sg13_lv_nmos W=1.11u L=0.13u
MPC3 CKN2 CKP VDD well sg13_lv_pmos W=1.68u L=0.13u
MNC4 CKP2 CKN2 VSS sub! sg13_lv_nmos W=1.11u L=0.13u
MPC4 CKP2 CKN2 VDD well sg13_lv_pmos W=1.68u L=0.13u
* input stage: D to DN to DP, and DP to DA, DB and DC
MNI0 DN D VSS sub! sg13_lv_nmos W=0.42u L=0.13u
MPI0 DN D VDD well sg13_lv_pmos W=0.42u L=0.13u
MNI1 DP DN VSS sub! sg13_lv_nmos W=0.74u L=0.13u
MPI1 DP DN VDD well sg13_lv_pmos W=1.12u L=0.13u
MNIA DA DP VSS sub! sg13_lv_nmos W=1.11u L=0.13u
MPIA DA DP VDD well sg13_lv_pmos W=1.68u L=0.13u
MNIB DB DP VSS sub! sg13_lv_nmos W=1.11u L=0.13u
MPIB DB DP VDD well sg13_lv_pmos W=1.68u L=0.13u
MNIC1 DC DP VSS sub! sg13_lv_nmos W=1.26u L=0.13u
MNIC2 DC DP VSS sub! sg13_lv_nmos W=1.26u L=0.13u
MPIC1 DC DP VDD well sg13_lv_pmos W=1.68u L=0.13u
MPIC2 DC DP VDD well sg13_lv_pmos W=1.68u L=0.13u
* master TGs, on while CLK is low (CKN2 high): DA to N1 and N2, DB to N3 and N4, the fast TG DC to M
MNT1 DA CKN2 N1 sub! sg13_lv_nmos W=0.42u L=0.26u
MPT1 DA CKP2 N1 well sg13_lv_pmos W=0.42u L=0.26u
MNT2 N2 CKN2 DA sub! sg13_lv_nmos W=0.42u L=0.26u
MPT2 N2 CKP2 DA well sg13_lv_pmos W=0.42u L=0.26u
MNT3 DB CKN2 N3 sub! sg13_lv_nmos W=0.42u L=0.26u
MPT3 DB CKP2 N3 well sg13_lv_pmos W=0.42u L=0.26u
MNT4 N4 CKN2 DB sub! sg13_lv_nmos W=0.42u L=0.26u
MPT4 N4 CKP2 DB well sg13_lv_pmos W=0.42u L=0.26u
MNT5 M CKN2 DC sub! sg13_lv_nmos W=1.26u L=0.13u
MPT5 M CKP2 DC well sg13_lv_pmos W=1.68u L=0.13u
* CE1: N1, N2 to N5
MN1A CE1N N1 VSS sub! sg13_lv_nmos W=1.26u L=0.13u
MN1B N5 N2 CE1N sub! sg13_lv_nmos W=1.26u L=0.13u
MP1A CE1P N1 VDD well sg13_lv_pmos W=1.8u L=0.13u
MP1B N5 N2 CE1P well sg13_lv_pmos W=1.8u L=0.13u
* CE2: N3, N4 to N6
MN2A CE2N N3 VSS sub! sg13_lv_nmos W=1.26u L=0.13u
MN2B N6 N4 CE2N sub! sg13_lv_nmos W=1.26u L=0.13u
MP2A CE2P N3 VDD well sg13_lv_pmos W=1.8u L=0.13u
MP2B N6 N4 CE2P well sg13_lv_pmos W=1.8u L=0.13u
* CE3: N5, N6 to M, two stacks, on while the master holds (CKP2 high)
MN3A1 CE3N1A N5 VSS sub! sg13_lv_nmos W=1.26u L=0.13u
MN3B1 CE3N2A N6 CE3N1A sub! sg13_lv_nmos W=1.26u L=0.13u
MN3C1 M CKP2 CE3N2A sub! sg13_lv_nmos W=1.26u L=0.13u
MN3A2 CE3N1B N5 VSS sub! sg13_lv_nmos W=1.26u L=0.13u
MN3B2 CE3N2B N6 CE3N1B sub! sg13_lv_nmos W=1.26u L=0.13u
MN3C2 M CKP2 CE3N2B sub! sg13_lv_nmos W=1.26u L=0.13u
MP3A1 CE3P1A N5 VDD well sg13_lv_pmos W=1.8u L=0.13u
MP3B1 CE3P2A N6 CE3P1A well sg13_lv_pmos W=1.8u L=0.13u
MP3C1 M CKN2 CE3P2A well sg13_lv_pmos W=1.8u L=0.13u
MP3A2 CE3P1B N5 VDD well sg13_lv_pmos W=1.8u L=0.13u
MP3B2 CE3P2B N6 CE3P1B well sg13_lv_pmos W=1.8u L=0.13u
MP3C2 M CKN2 CE3P2B well sg13_lv_pmos W=1.8u L=0.13u
* slave TGs, on while CLK is high, NMOS gates on the pin: M to N7..N10, and the fast TG M to QS
MNT6 M CLK N7 sub! sg13_lv_nmos W=0.42u L=0.26u
MPT6 M CKN N7 well sg13_lv_pmos W=0.42u L=0.26u
MNT7 N8 CLK M sub! sg13_lv_nmos W=0.42u L=0.26u
MPT7 N8 CKN M well sg13_lv_pmos W=0.42u L=0.26u
MNT8 M CLK N9 sub! sg13_lv_nmos W=0.42u L=0.26u
MPT8 M CKN N9 well sg13_lv_pmos W=0.42u L=0.26u
MNT9 N10 CLK M sub! sg13_lv_nmos W=0.42u L=0.26u
MPT9 N10 CKN M well sg13_lv_pmos W=0.42u L=0.26u
MNT10 QS CLK M sub! sg13_lv_nmos W=1.26u L=0.13u
MPT10 QS CKN M well sg13_lv_pmos W=1.26u L=0.13u
* CE4: N7, N8 to N11
MN4A CE4N N7 VSS sub! sg13_lv_nmos W=0.74u L=0.13u
MN4B N11 N8 CE4N sub! sg13_lv_nmos W=0.74u L=0.13u
MP4A CE4P N7 VDD well sg13_lv_pmos W=1.12u L=0.13u
MP4B N11 N8 CE4P well sg13_lv_pmos W=1.12u L=0.13u
* CE5: N9, N10 to N12
MN5A CE5N N9 VSS sub! sg13_lv_nmos W=0.74u L=0.13u
MN5B N12 N10 CE5N sub! sg13_lv_nmos W=0.74u L=0.13u
MP5A CE5P N9 VDD well sg13_lv_pmos W=1.12u L=0.13u
MP5B N12 N10 CE5P well sg13_lv_pmos W=1.12u L=0.13u
* CE6: N11, N12 to QS, on while the slave holds (CLK low), its clocked PMOS on the pin
MN6A CE6N1 N11 VSS sub! sg13_lv_nmos W=1.26u L=0.13u
MN6B CE6N2 N12 CE6N1 sub! sg13_lv_nmos W=1.26u L=0.13u
MN6C QS CKN CE6N2 sub! sg13_lv_nmos W=1.26u L=0.13u
MP6A CE6P1 N11 VDD well sg13_lv_pmos W=1.8u L=0.13u
MP6B CE6P2 N12 CE6P1 well sg13_lv_pmos W=1.8u L=0.13u
MP6C QS CLK CE6P2 well sg13_lv_pmos W=1.8u L=0.13u
* keeper QS to QB to QK, TG QK to QS on while the slave holds, and the output QS to Q
MNK1 QB QS VSS sub! sg13_lv_nmos W=0.42u L=0.13u
MPK1 QB QS VDD well sg13_lv_pmos W=0.42u L=0.13u
MNK2 QK QB VSS sub! sg13_lv_nmos W=0.42u L=0.50u
MPK2 QK QB VDD well sg13_lv_pmos W=0.42u L=0.50u
MNK3 QS CKN QK sub! sg13_lv_nmos W=0.42u L=0.13u
MPK3 QS CLK QK well sg13_lv_pmos W=0.42u L=0.13u
MNO1 Q QS VSS sub! sg13_lv_nmos W=1.1u L=0.13u
MNO2 Q QS VSS sub! sg13_lv_nmos W=1.1u L=0.13u
MPO1 Q QS VDD well sg13_lv_pmos W=1.3u L=0.13u
MPO2 Q QS VDD well sg13_lv_pmos W=1.3u L=0.13u
R1 VSS sub! ptap1 A=16.87410p P=151.880u
R2 VDD well ntap1 A=16.87800p P=153.760u
.ENDS
