* ------------------------------------------------------------------------------------------------
* FF_T.spice: a small rising-edge flip-flop for strike tests
* ------------------------------------------------------------------------------------------------
* Master: TG from D to MN while CLK is low, MF = !MN, and a clocked inverter from MF back to MN
* while CLK is high, whose stack nodes FN and FP are n+ only and p+ only. MB = !MN through a
* strong inverter of its own, so that a struck MB is restored within about 0.2 ns. Slave: a wide
* TG from MB to SN while CLK is high, clocked feedback while CLK is low, Q = !SN. Every TG turns
* about 0.3 ns after the CLK pin, behind the loaded inverter CD, so that a strike on MB after CLK
* falls is latched when the slave closes before MB is restored.
.subckt FF_T CLK D Q VDD VSS
* clocks: CKP = CLK and CKN = !CLK through a loaded inverter, so that every TG turns about
* 0.3 ns after the CLK pin
X0 cd CLK VSS VSS sg13_lv_nmos w=0.42u l=0.13u ad=0.14p pd=1.52u as=0.14p ps=1.52u
X1 cd CLK VDD VDD sg13_lv_pmos w=0.64u l=0.13u ad=0.2p pd=1.9u as=0.2p ps=1.9u
C0 cd VSS 20f
X2 ckp cd VSS VSS sg13_lv_nmos w=0.74u l=0.13u ad=0.25p pd=2.16u as=0.25p ps=2.16u
X3 ckp cd VDD VDD sg13_lv_pmos w=1.12u l=0.13u ad=0.38p pd=2.92u as=0.38p ps=2.92u
X22 ckn ckp VSS VSS sg13_lv_nmos w=0.74u l=0.13u ad=0.25p pd=2.16u as=0.25p ps=2.16u
X23 ckn ckp VDD VDD sg13_lv_pmos w=1.12u l=0.13u ad=0.38p pd=2.92u as=0.38p ps=2.92u
* master TG
X4 D ckn mn VSS sg13_lv_nmos w=0.42u l=0.13u ad=0.14p pd=1.52u as=0.14p ps=1.52u
X5 D ckp mn VDD sg13_lv_pmos w=0.42u l=0.13u ad=0.14p pd=1.52u as=0.14p ps=1.52u
* master feedback, on while CLK is high
X20 mf mn VSS VSS sg13_lv_nmos w=0.42u l=0.13u ad=0.14p pd=1.52u as=0.14p ps=1.52u
X21 mf mn VDD VDD sg13_lv_pmos w=0.42u l=0.13u ad=0.14p pd=1.52u as=0.14p ps=1.52u
X6 fn mf VSS VSS sg13_lv_nmos w=0.42u l=0.13u ad=0.08p pd=0.8u as=0.08p ps=0.8u
X7 mn ckp fn VSS sg13_lv_nmos w=0.42u l=0.13u ad=0.08p pd=0.8u as=0.08p ps=0.8u
X8 fp mf VDD VDD sg13_lv_pmos w=0.42u l=0.13u ad=0.08p pd=0.8u as=0.08p ps=0.8u
X9 mn ckn fp VDD sg13_lv_pmos w=0.42u l=0.13u ad=0.08p pd=0.8u as=0.08p ps=0.8u
* master output
X10 mb mn VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.3p pd=2.4u as=0.3p ps=2.4u
X11 mb mn VDD VDD sg13_lv_pmos w=3u l=0.13u ad=0.4p pd=3u as=0.4p ps=3u
* slave TG
X12 mb ckp sn VSS sg13_lv_nmos w=4u l=0.13u ad=0.14p pd=1.52u as=0.14p ps=1.52u
X13 mb ckn sn VDD sg13_lv_pmos w=4u l=0.13u ad=0.14p pd=1.52u as=0.14p ps=1.52u
* slave feedback, on while CLK is low
X14 gn Q VSS VSS sg13_lv_nmos w=0.42u l=0.13u ad=0.08p pd=0.8u as=0.08p ps=0.8u
X15 sn ckn gn VSS sg13_lv_nmos w=0.42u l=0.13u ad=0.08p pd=0.8u as=0.08p ps=0.8u
X16 gp Q VDD VDD sg13_lv_pmos w=0.42u l=0.13u ad=0.08p pd=0.8u as=0.08p ps=0.8u
X17 sn ckp gp VDD sg13_lv_pmos w=0.42u l=0.13u ad=0.08p pd=0.8u as=0.08p ps=0.8u
* output
X18 Q sn VSS VSS sg13_lv_nmos w=0.74u l=0.13u ad=0.25p pd=2.16u as=0.25p ps=2.16u
X19 Q sn VDD VDD sg13_lv_pmos w=1.12u l=0.13u ad=0.38p pd=2.92u as=0.38p ps=2.92u
.ends
