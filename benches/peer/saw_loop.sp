* saw_loop_peer: sawtooth clock loop netlisted from the cell descriptions
* ----------------------------------------------------------------------
* saw_loop.sp: hand netlist of saw_loop for the peer test
* ----------------------------------------------------------------------

* Every finger is one kit instance of nf=1, as the unit's fingers are
* drawn. Dummies carry no current and are left out: the end dummies of
* the diffpairs, ladders and inverter chains, the two inner dummies and
* the dummy ring of bias_mirror, the dummy ring of saw_mirror, and the
* two inner dummies and the dummy ring of saw_cap. Every PMOS but the
* ladder's switch sits in an n-well on VDD, and every NMOS on VSS. The
* body of a resistor is the rail of its ring, VDD for the threshold
* ladder and the common resistor of the comparator, VSS for the
* comparator's loads.

* ----------------------------------------------------------------------
* Threshold ladder, its switch and R_B
* ----------------------------------------------------------------------

.subckt peer_ladder VDD VREF PD VAZ VR VH VL RB VSS

* power-down switch from VREF, 8 fingers in a well on VREF
xsw1 LT PD VREF VREF sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1
xsw2 LT PD VREF VREF sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1
xsw3 LT PD VREF VREF sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1
xsw4 LT PD VREF VREF sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1
xsw5 LT PD VREF VREF sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1
xsw6 LT PD VREF VREF sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1
xsw7 LT PD VREF VREF sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1
xsw8 LT PD VREF VREF sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1

* chain L, 24 units from VSS up to LT, taps VL 4, VH 20, VAZ 21, VR 22
xl1  VSS  L1   VDD sky130_fd_pr__res_high_po w=0.35 l=2.375
xl2  L1   L2   VDD sky130_fd_pr__res_high_po w=0.35 l=2.375
xl3  L2   L3   VDD sky130_fd_pr__res_high_po w=0.35 l=2.375
xl4  L3   VL   VDD sky130_fd_pr__res_high_po w=0.35 l=2.375
xl5  VL   L5   VDD sky130_fd_pr__res_high_po w=0.35 l=2.375
xl6  L5   L6   VDD sky130_fd_pr__res_high_po w=0.35 l=2.375
xl7  L6   L7   VDD sky130_fd_pr__res_high_po w=0.35 l=2.375
xl8  L7   L8   VDD sky130_fd_pr__res_high_po w=0.35 l=2.375
xl9  L8   L9   VDD sky130_fd_pr__res_high_po w=0.35 l=2.375
xl10 L9   L10  VDD sky130_fd_pr__res_high_po w=0.35 l=2.375
xl11 L10  L11  VDD sky130_fd_pr__res_high_po w=0.35 l=2.375
xl12 L11  L12  VDD sky130_fd_pr__res_high_po w=0.35 l=2.375
xl13 L12  L13  VDD sky130_fd_pr__res_high_po w=0.35 l=2.375
xl14 L13  L14  VDD sky130_fd_pr__res_high_po w=0.35 l=2.375
xl15 L14  L15  VDD sky130_fd_pr__res_high_po w=0.35 l=2.375
xl16 L15  L16  VDD sky130_fd_pr__res_high_po w=0.35 l=2.375
xl17 L16  L17  VDD sky130_fd_pr__res_high_po w=0.35 l=2.375
xl18 L17  L18  VDD sky130_fd_pr__res_high_po w=0.35 l=2.375
xl19 L18  L19  VDD sky130_fd_pr__res_high_po w=0.35 l=2.375
xl20 L19  VH   VDD sky130_fd_pr__res_high_po w=0.35 l=2.375
xl21 VH   VAZ  VDD sky130_fd_pr__res_high_po w=0.35 l=2.375
xl22 VAZ  VR   VDD sky130_fd_pr__res_high_po w=0.35 l=2.375
xl23 VR   L23  VDD sky130_fd_pr__res_high_po w=0.35 l=2.375
xl24 L23  LT   VDD sky130_fd_pr__res_high_po w=0.35 l=2.375


* R_B, 12 units from VSS up to RB
xb1  VSS B1  VDD sky130_fd_pr__res_high_po w=0.35 l=2.375
xb2  B1  B2  VDD sky130_fd_pr__res_high_po w=0.35 l=2.375
xb3  B2  B3  VDD sky130_fd_pr__res_high_po w=0.35 l=2.375
xb4  B3  B4  VDD sky130_fd_pr__res_high_po w=0.35 l=2.375
xb5  B4  B5  VDD sky130_fd_pr__res_high_po w=0.35 l=2.375
xb6  B5  B6  VDD sky130_fd_pr__res_high_po w=0.35 l=2.375
xb7  B6  B7  VDD sky130_fd_pr__res_high_po w=0.35 l=2.375
xb8  B7  B8  VDD sky130_fd_pr__res_high_po w=0.35 l=2.375
xb9  B8  B9  VDD sky130_fd_pr__res_high_po w=0.35 l=2.375
xb10 B9  B10 VDD sky130_fd_pr__res_high_po w=0.35 l=2.375
xb11 B10 B11 VDD sky130_fd_pr__res_high_po w=0.35 l=2.375
xb12 B11 RB  VDD sky130_fd_pr__res_high_po w=0.35 l=2.375

.ends peer_ladder

* ----------------------------------------------------------------------
* Bias: OTA, follower, start-up and mirror
* ----------------------------------------------------------------------

.subckt peer_bias VB RB PD VBP ICB ITR ITL ITH ITI VDD VSS

* PMOS input pair, VB and RB into OA and VG
xpa1 OA VB TAIL VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1
xpa2 OA VB TAIL VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1
xpa3 OA VB TAIL VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1
xpa4 OA VB TAIL VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1
xpb1 VG RB TAIL VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1
xpb2 VG RB TAIL VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1
xpb3 VG RB TAIL VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1
xpb4 VG RB TAIL VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1

* NMOS mirror load
xla1 OA OA VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1
xla2 OA OA VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1
xla3 OA OA VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1
xla4 OA OA VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1
xlb1 VG OA VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1
xlb2 VG OA VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1
xlb3 VG OA VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1
xlb4 VG OA VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1

* PD inverter pull-down
xlc1 PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1
xlc2 PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1

* gate capacitor on VG
xld1 VSS VG VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1
xld2 VSS VG VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1
xld3 VSS VG VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1
xld4 VSS VG VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1

* follower, V_B across R_B
xf1 VBP VG RB VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
xf2 VBP VG RB VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
xf3 VBP VG RB VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
xf4 VBP VG RB VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1

* NMOS start-up and power-down
xna1 VG  PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1
xna2 VG  PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1
xnb1 SU  PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1
xnb2 SU  PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1
xnb3 SU  PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1
xnb4 SU  PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1
xnc1 SU  VG VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1
xnc2 SU  VG VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1
xnc3 SU  VG VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1
xnc4 SU  VG VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1
xnd1 VBP SU VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1
xnd2 VBP SU VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1
xnd3 VBP SU VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1
xnd4 VBP SU VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1

* VBP park and PD inverter pull-up
xsb1 VBP PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1
xsb2 VBP PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1
xsb3 VBP PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1
xsb4 VBP PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1
xsc1 PDB PD  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1
xsc2 PDB PD  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1
xsc3 PDB PD  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1
xsc4 PDB PD  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1

* weak start-up pull-up from PDB
xw1 SU VG PDB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1
xw2 SU VG PDB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1

* bias_mirror, 23 units of 1 uA
xmr1  VBP  VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 nf=1
xmr2  VBP  VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 nf=1
xmr3  VBP  VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 nf=1
xmr4  VBP  VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 nf=1
xmr5  VBP  VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 nf=1
xmr6  VBP  VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 nf=1
xmr7  VBP  VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 nf=1
xmr8  VBP  VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 nf=1
xmr9  VBP  VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 nf=1
xmr10 VBP  VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 nf=1
xms1  ICB  VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 nf=1
xms2  ICB  VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 nf=1
xms3  ICB  VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 nf=1
xms4  ICB  VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 nf=1
xma1  ITR  VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 nf=1
xma2  ITR  VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 nf=1
xma3  ITR  VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 nf=1
xma4  ITR  VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 nf=1
xmb1  ITL  VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 nf=1
xmb2  ITL  VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 nf=1
xmb3  ITL  VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 nf=1
xmb4  ITL  VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 nf=1
xmb5  ITL  VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 nf=1
xmb6  ITL  VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 nf=1
xmb7  ITL  VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 nf=1
xmb8  ITL  VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 nf=1
xmb9  ITL  VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 nf=1
xmb10 ITL  VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 nf=1
xmb11 ITL  VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 nf=1
xmb12 ITL  VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 nf=1
xmc1  ITH  VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 nf=1
xmc2  ITH  VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 nf=1
xmc3  ITH  VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 nf=1
xmc4  ITH  VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 nf=1
xmd1  ITI  VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 nf=1
xmd2  ITI  VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 nf=1
xmd3  ITI  VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 nf=1
xmd4  ITI  VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 nf=1
xmd5  ITI  VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 nf=1
xmd6  ITI  VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 nf=1
xmd7  ITI  VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 nf=1
xmd8  ITI  VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 nf=1
xme1  TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 nf=1
xme2  TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 nf=1
xme3  TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 nf=1
xme4  TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 nf=1

.ends peer_bias

* ----------------------------------------------------------------------
* I_SAW source
* ----------------------------------------------------------------------

.subckt peer_source VBP ICB ISAW VDD VSS

* mirror units of I_SAW, two units
xs1 NS VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 nf=1
xs2 NS VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 nf=1
xs3 NS VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 nf=1
xs4 NS VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 nf=1

* cascodes
xc1 ISAW VBC NS VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1
xc2 ISAW VBC NS VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1
xc3 ISAW VBC NS VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1
xc4 ISAW VBC NS VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1

* cascode bias diode
xp1 VBC VBC VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1
xp2 VBC VBC VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1

* cascode bias sink
xna1 ICB ICB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1
xna2 ICB ICB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1
xna3 ICB ICB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1
xna4 ICB ICB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1
xnb1 VBC ICB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1
xnb2 VBC ICB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1
xnb3 VBC ICB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1
xnb4 VBC ICB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1

.ends peer_source

* ----------------------------------------------------------------------
* C_SAW
* ----------------------------------------------------------------------

.subckt peer_cap SAW VSS
xc1  SAW VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2  SAW VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc3  SAW VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc4  SAW VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc5  SAW VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc6  SAW VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc7  SAW VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc8  SAW VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc9  SAW VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc10 SAW VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc11 SAW VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc12 SAW VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc13 SAW VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends peer_cap

* ----------------------------------------------------------------------
* Reset comparator
* ----------------------------------------------------------------------

.subckt peer_comparator INP INN IREF VBP OUT VDD VSS

* first stage loads, 12 units each side of XM
xla1  XL  LA1 VSS sky130_fd_pr__res_high_po w=0.35 l=12
xla2  LA1 LA2 VSS sky130_fd_pr__res_high_po w=0.35 l=12
xla3  LA2 LA3 VSS sky130_fd_pr__res_high_po w=0.35 l=12
xla4  LA3 LA4 VSS sky130_fd_pr__res_high_po w=0.35 l=12
xla5  LA4 LA5 VSS sky130_fd_pr__res_high_po w=0.35 l=12
xla6  LA5 LA6 VSS sky130_fd_pr__res_high_po w=0.35 l=12
xla7  LA6 LA7 VSS sky130_fd_pr__res_high_po w=0.35 l=12
xla8  LA7 LA8 VSS sky130_fd_pr__res_high_po w=0.35 l=12
xla9  LA8 LA9 VSS sky130_fd_pr__res_high_po w=0.35 l=12
xla10 LA9 LA10 VSS sky130_fd_pr__res_high_po w=0.35 l=12
xla11 LA10 LA11 VSS sky130_fd_pr__res_high_po w=0.35 l=12
xla12 LA11 XM  VSS sky130_fd_pr__res_high_po w=0.35 l=12
xlb1  XM  LB1 VSS sky130_fd_pr__res_high_po w=0.35 l=12
xlb2  LB1 LB2 VSS sky130_fd_pr__res_high_po w=0.35 l=12
xlb3  LB2 LB3 VSS sky130_fd_pr__res_high_po w=0.35 l=12
xlb4  LB3 LB4 VSS sky130_fd_pr__res_high_po w=0.35 l=12
xlb5  LB4 LB5 VSS sky130_fd_pr__res_high_po w=0.35 l=12
xlb6  LB5 LB6 VSS sky130_fd_pr__res_high_po w=0.35 l=12
xlb7  LB6 LB7 VSS sky130_fd_pr__res_high_po w=0.35 l=12
xlb8  LB7 LB8 VSS sky130_fd_pr__res_high_po w=0.35 l=12
xlb9  LB8 LB9 VSS sky130_fd_pr__res_high_po w=0.35 l=12
xlb10 LB9 LB10 VSS sky130_fd_pr__res_high_po w=0.35 l=12
xlb11 LB10 LB11 VSS sky130_fd_pr__res_high_po w=0.35 l=12
xlb12 LB11 XR  VSS sky130_fd_pr__res_high_po w=0.35 l=12

* common resistor, 13 units from XM up to the switch
xr1  XM  R1  VDD sky130_fd_pr__res_high_po w=0.35 l=4.5
xr2  R1  R2  VDD sky130_fd_pr__res_high_po w=0.35 l=4.5
xr3  R2  R3  VDD sky130_fd_pr__res_high_po w=0.35 l=4.5
xr4  R3  R4  VDD sky130_fd_pr__res_high_po w=0.35 l=4.5
xr5  R4  R5  VDD sky130_fd_pr__res_high_po w=0.35 l=4.5
xr6  R5  R6  VDD sky130_fd_pr__res_high_po w=0.35 l=4.5
xr7  R6  R7  VDD sky130_fd_pr__res_high_po w=0.35 l=4.5
xr8  R7  R8  VDD sky130_fd_pr__res_high_po w=0.35 l=4.5
xr9  R8  R9  VDD sky130_fd_pr__res_high_po w=0.35 l=4.5
xr10 R9  R10 VDD sky130_fd_pr__res_high_po w=0.35 l=4.5
xr11 R10 R11 VDD sky130_fd_pr__res_high_po w=0.35 l=4.5
xr12 R11 R12 VDD sky130_fd_pr__res_high_po w=0.35 l=4.5
xr13 R12 RT  VDD sky130_fd_pr__res_high_po w=0.35 l=4.5
xsw1 RT VBP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1
xsw2 RT VBP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1

* input pair
xpa1 XL INP TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1
xpa2 XL INP TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1
xpa3 XL INP TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1
xpa4 XL INP TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1
xpb1 XR INN TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1
xpb2 XR INN TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1
xpb3 XR INN TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1
xpb4 XR INN TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1

* reference diode and tails
xbr1 IREF  IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
xbr2 IREF  IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
xbr3 IREF  IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
xbr4 IREF  IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
xbt1 TAIL  IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
xbt2 TAIL  IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
xbt3 TAIL  IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
xbt4 TAIL  IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
xbt5 TAIL  IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
xbt6 TAIL  IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
xbt7 TAIL  IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
xbt8 TAIL  IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
xbv1 TAIL2 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
xbv2 TAIL2 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
xbv3 TAIL2 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
xbv4 TAIL2 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
xbv5 TAIL2 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
xbv6 TAIL2 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
xbv7 TAIL2 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
xbv8 TAIL2 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
xbv9 TAIL2 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
xbv10 TAIL2 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1

* second stage pair
xqa1 O2 XL TAIL2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.25 nf=1
xqa2 O2 XL TAIL2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.25 nf=1
xqa3 O2 XL TAIL2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.25 nf=1
xqa4 O2 XL TAIL2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.25 nf=1
xqb1 Y1 XR TAIL2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.25 nf=1
xqb2 Y1 XR TAIL2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.25 nf=1
xqb3 Y1 XR TAIL2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.25 nf=1
xqb4 Y1 XR TAIL2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.25 nf=1

* PMOS mirror load
xmm1 Y1 Y1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1
xmm2 Y1 Y1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1
xmm3 Y1 Y1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1
xmm4 Y1 Y1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1
xmn1 O2 Y1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1
xmn2 O2 Y1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1
xmn3 O2 Y1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1
xmn4 O2 Y1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1

* output buffer, one unit then three
xn11 O3  O2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
xn12 O3  O2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
xp11 O3  O2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1
xp12 O3  O2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1
xn21 OUT O3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
xn22 OUT O3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
xn23 OUT O3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
xn24 OUT O3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
xn25 OUT O3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
xn26 OUT O3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
xp21 OUT O3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1
xp22 OUT O3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1
xp23 OUT O3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1
xp24 OUT O3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1
xp25 OUT O3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1
xp26 OUT O3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1

.ends peer_comparator

* ----------------------------------------------------------------------
* Reset one-shot and switch
* ----------------------------------------------------------------------

* Stages 1 and 3 hang their pull-ups from a PMOS source on VBP at VDD,
* one bias_mirror unit each.
.subckt peer_delay IN VBP SAW_RE SAW VDD VSS

* stage 1, starved
xt11 H1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 nf=1
xt12 H1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 nf=1
xp11 D1 IN  H1  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1
xp12 D1 IN  H1  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1
xn11 D1 IN  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1
xn12 D1 IN  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1

* stage 2
xp21 D2 D1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1
xp22 D2 D1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1
xn21 D2 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1
xn22 D2 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1

* stage 3, starved
xt31 H3 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 nf=1
xt32 H3 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 nf=1
xp31 D3 D2  H3  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1
xp32 D3 D2  H3  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1
xn31 D3 D2  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1
xn32 D3 D2  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1

* stage 4
xp41 D4 D3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1
xp42 D4 D3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1
xn41 D4 D3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1
xn42 D4 D3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1

* stage 5, two units
xp51 D5 D4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1
xp52 D5 D4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1
xp53 D5 D4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1
xp54 D5 D4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1
xn51 D5 D4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1
xn52 D5 D4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1
xn53 D5 D4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1
xn54 D5 D4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1

* driver, six units
xp61  SAW_RE D5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1
xp62  SAW_RE D5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1
xp63  SAW_RE D5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1
xp64  SAW_RE D5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1
xp65  SAW_RE D5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1
xp66  SAW_RE D5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1
xp67  SAW_RE D5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1
xp68  SAW_RE D5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1
xp69  SAW_RE D5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1
xp610 SAW_RE D5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1
xp611 SAW_RE D5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1
xp612 SAW_RE D5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1
xn61  SAW_RE D5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1
xn62  SAW_RE D5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1
xn63  SAW_RE D5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1
xn64  SAW_RE D5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1
xn65  SAW_RE D5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1
xn66  SAW_RE D5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1
xn67  SAW_RE D5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1
xn68  SAW_RE D5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1
xn69  SAW_RE D5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1
xn610 SAW_RE D5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1
xn611 SAW_RE D5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1
xn612 SAW_RE D5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1

* reset switch on SAW
xsw1 SAW SAW_RE VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
xsw2 SAW SAW_RE VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1

.ends peer_delay

* ----------------------------------------------------------------------
* Loop
* ----------------------------------------------------------------------

.subckt saw_loop_peer VDD VSS VREF PD SAW_RE VSAW VL VH VR VAZ VBP ITL ITH ITI
xladder VDD VREF PD VAZ VR VH VL RB VSS peer_ladder
xbias   VL RB PD VBP ICB ITR ITL ITH ITI VDD VSS peer_bias
xsource VBP ICB VSAW VDD VSS peer_source
xcap    VSAW VSS peer_cap
xreset  VSAW VR ITR VBP RST VDD VSS peer_comparator
xdelay  RST VBP SAW_RE VSAW VDD VSS peer_delay
.ends saw_loop_peer

.end
