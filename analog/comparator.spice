* comparator: four-input preamplifier, trim DAC, interchange, StrongARM latch, set-reset latch

.subckt comparator_inv A Y VDDA VSSA
xmp Y A VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
xmn Y A VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends comparator_inv

* output driver, for a standard-cell input plus wire
.subckt comparator_buf A Y VDDA VSSA
xmp1 mid A VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
xmn1 mid A VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1
xmp2 Y mid VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1
xmn2 Y mid VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1
.ends comparator_buf

* crossbar gate driver, one a control net
.subckt comparator_drive A Y VDDA VSSA
xmp Y A VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1
xmn Y A VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1
.ends comparator_drive

* delay stage, long channels
.subckt comparator_slow_inv A Y VDDA VSSA
xmp Y A VDDA VDDA sg13_lv_pmos w=0.3u l=1.5u ng=1
xmn Y A VSSA VSSA sg13_lv_nmos w=0.3u l=1.5u ng=1
.ends comparator_slow_inv

.subckt comparator_nand2 A B Y VDDA VSSA
xmpa Y A VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
xmpb Y B VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
xmna Y A mid VSSA sg13_lv_nmos w=1u l=0.13u ng=1
xmnb mid B VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1
.ends comparator_nand2

.subckt comparator_nor2 A B Y VDDA VSSA
xmpa mid A VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1
xmpb Y B mid VDDA sg13_lv_pmos w=2u l=0.13u ng=1
xmna Y A VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1
xmnb Y B VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends comparator_nor2

.subckt comparator_tg A B ON OFF VDDA VSSA
xmn A ON B VSSA sg13_lv_nmos w=12u l=0.13u ng=6
xmp A OFF B VDDA sg13_lv_pmos w=24u l=0.13u ng=12
.ends comparator_tg

* Both the DAC and the held inputs pass through this crossbar, so each pin
* sees one conducting and one open switch and the four gates see the same
* series resistance. The held-input copy is tied straight. The switches are
* wide because each drives a 96 um^2 gate, and at ss_cold a 1 um switch left
* the gate settling with a 9 ns time constant behind the preamplifier's own.
.subckt comparator_interchange INA INB STRAIGHT STRAIGHT_B CROSS CROSS_B GATEA GATEB VDDA VSSA
xstraighta INA GATEA STRAIGHT STRAIGHT_B VDDA VSSA comparator_tg
xstraightb INB GATEB STRAIGHT STRAIGHT_B VDDA VSSA comparator_tg
xcrossa INA GATEB CROSS CROSS_B VDDA VSSA comparator_tg
xcrossb INB GATEA CROSS CROSS_B VDDA VSSA comparator_tg
.ends comparator_interchange

.subckt comparator_trim_unit D G VSSA
xsink D G VSSA VSSA sg13_lv_nmos w=0.15u l=2.62u ng=1
.ends comparator_trim_unit

.subckt comparator VDDA VSSA INP INN DACP DACN FLIP LATCH TEST EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 NBIAS CMP

* input interchange
* The DAC crossbar swaps break-before-make. Each NOR takes the NMOS gate of
* the other pair, the last of that pair's control nets to fall, so one pair
* is off before the other starts to turn on. The drivers run at minimum
* length on VDDA, where a longer channel would leak more in power-down.
* FLIP rises with the end of the d7 strobe, and two slow stages hold the swap
* back until the equaliser has pulled the saturated outputs together. A gate
* that changes plates while its output still sits low carries the
* gate-drain charge over, which left 2.7 mV on the top plates at tt.
xflipd1 FLIP flipd VDDA VSSA comparator_slow_inv
xflipd2 flipd flip_late VDDA VSSA comparator_slow_inv
xflipb flip_late flip_b VDDA VSSA comparator_inv
xstraightnor flip_late dac_cross straight_req VDDA VSSA comparator_nor2
xstraightoff straight_req dac_straight_b VDDA VSSA comparator_drive
xstraighton dac_straight_b dac_straight VDDA VSSA comparator_drive
xcrossnor flip_b dac_straight cross_req VDDA VSSA comparator_nor2
xcrossoff cross_req dac_cross_b VDDA VSSA comparator_drive
xcrosson dac_cross_b dac_cross VDDA VSSA comparator_drive
xswhold INP INN VDDA VSSA VSSA VDDA gate_inp gate_inn VDDA VSSA comparator_interchange
xswdac DACN DACP dac_straight dac_straight_b dac_cross dac_cross_b gate_dacl gate_dacr VDDA VSSA comparator_interchange

* Preamplifier. Left carries INP and the DAC gate that is DACN when FLIP is
* low, so outl falls below outr when (INP - INN) > (DACP - DACN).
* The inputs are 96 um^2 each, for a worst |d| near 2 mV over the mismatch
* samples. They run at an inversion coefficient near 2 (W/L = 8/3) rather than
* deep weak inversion, which widens the four-device tanh enough that the trim
* steps at codes 0 and 31 stay within 2% of the middle step.
xminp outl gate_inp cs VSSA sg13_lv_nmos w=16u l=6u ng=2
xminn outr gate_inn cs VSSA sg13_lv_nmos w=16u l=6u ng=2
xmdacl outl gate_dacl cs VSSA sg13_lv_nmos w=16u l=6u ng=2
xmdacr outr gate_dacr cs VSSA sg13_lv_nmos w=16u l=6u ng=2

* tail, 32 copies of the bias reference
* The drawing's wiring puts about 37 fF on each output, so the gain comes
* down to 4 to 5.5 and the tail up for a time constant under 5 ns.
xmtail1 cs NBIAS VSSA VSSA sg13_lv_nmos w=2u l=2u ng=1
xmtail2 cs NBIAS VSSA VSSA sg13_lv_nmos w=2u l=2u ng=1
xmtail3 cs NBIAS VSSA VSSA sg13_lv_nmos w=2u l=2u ng=1
xmtail4 cs NBIAS VSSA VSSA sg13_lv_nmos w=2u l=2u ng=1
xmtail5 cs NBIAS VSSA VSSA sg13_lv_nmos w=2u l=2u ng=1
xmtail6 cs NBIAS VSSA VSSA sg13_lv_nmos w=2u l=2u ng=1
xmtail7 cs NBIAS VSSA VSSA sg13_lv_nmos w=2u l=2u ng=1
xmtail8 cs NBIAS VSSA VSSA sg13_lv_nmos w=2u l=2u ng=1
xmtail9 cs NBIAS VSSA VSSA sg13_lv_nmos w=2u l=2u ng=1
xmtail10 cs NBIAS VSSA VSSA sg13_lv_nmos w=2u l=2u ng=1
xmtail11 cs NBIAS VSSA VSSA sg13_lv_nmos w=2u l=2u ng=1
xmtail12 cs NBIAS VSSA VSSA sg13_lv_nmos w=2u l=2u ng=1
xmtail13 cs NBIAS VSSA VSSA sg13_lv_nmos w=2u l=2u ng=1
xmtail14 cs NBIAS VSSA VSSA sg13_lv_nmos w=2u l=2u ng=1
xmtail15 cs NBIAS VSSA VSSA sg13_lv_nmos w=2u l=2u ng=1
xmtail16 cs NBIAS VSSA VSSA sg13_lv_nmos w=2u l=2u ng=1
xmtail17 cs NBIAS VSSA VSSA sg13_lv_nmos w=2u l=2u ng=1
xmtail18 cs NBIAS VSSA VSSA sg13_lv_nmos w=2u l=2u ng=1
xmtail19 cs NBIAS VSSA VSSA sg13_lv_nmos w=2u l=2u ng=1
xmtail20 cs NBIAS VSSA VSSA sg13_lv_nmos w=2u l=2u ng=1
xmtail21 cs NBIAS VSSA VSSA sg13_lv_nmos w=2u l=2u ng=1
xmtail22 cs NBIAS VSSA VSSA sg13_lv_nmos w=2u l=2u ng=1
xmtail23 cs NBIAS VSSA VSSA sg13_lv_nmos w=2u l=2u ng=1
xmtail24 cs NBIAS VSSA VSSA sg13_lv_nmos w=2u l=2u ng=1
xmtail25 cs NBIAS VSSA VSSA sg13_lv_nmos w=2u l=2u ng=1
xmtail26 cs NBIAS VSSA VSSA sg13_lv_nmos w=2u l=2u ng=1
xmtail27 cs NBIAS VSSA VSSA sg13_lv_nmos w=2u l=2u ng=1
xmtail28 cs NBIAS VSSA VSSA sg13_lv_nmos w=2u l=2u ng=1
xmtail29 cs NBIAS VSSA VSSA sg13_lv_nmos w=2u l=2u ng=1
xmtail30 cs NBIAS VSSA VSSA sg13_lv_nmos w=2u l=2u ng=1
xmtail31 cs NBIAS VSSA VSSA sg13_lv_nmos w=2u l=2u ng=1
xmtail32 cs NBIAS VSSA VSSA sg13_lv_nmos w=2u l=2u ng=1

* supply header
* The loads and bleeders run from vddp, which a header opens in power-down.
* With NBIAS low the tail copies still leaked 0.3 uA at ff_hot through the
* loads and the input devices.
xenb EN enb VDDA VSSA comparator_inv
xmheader vddp enb VDDA VDDA sg13_lv_pmos w=10u l=0.13u ng=2

* loads, cross-coupled at a third of the diode
* Not the 0.8 that the specification names (signoff/pending, load_ratio).
xmdiodel outl outl vddp VDDA sg13_lv_pmos w=1.5u l=0.3u ng=5
xmdioder outr outr vddp VDDA sg13_lv_pmos w=1.5u l=0.3u ng=5
xmcrossl outl outr vddp VDDA sg13_lv_pmos w=0.5u l=0.3u ng=2
xmcrossr outr outl vddp VDDA sg13_lv_pmos w=0.5u l=0.3u ng=2

* Bleeders carry most of each side's current so that the loads run near
* 1.3 uA. Their bias is three tail copies into a 0.875u/1u diode. They are 1 um
* long because at 2 um the equaliser pulled the saturated side's bleeder out
* of triode, its gate charge kicked pbias down, and the output common mode
* stayed high for tens of nanoseconds (0.80 mV of residue at ss_cold). In
* power-down pbias is tied to vddp, the bleeders' own source, because it
* would otherwise float to VDDA - |Vt| and leave them leaking.
xmbleedref1 pbias NBIAS VSSA VSSA sg13_lv_nmos w=2u l=2u ng=1
xmbleedref2 pbias NBIAS VSSA VSSA sg13_lv_nmos w=2u l=2u ng=1
xmbleedref3 pbias NBIAS VSSA VSSA sg13_lv_nmos w=2u l=2u ng=1
xmbleeddiode pbias pbias vddp VDDA sg13_lv_pmos w=0.875u l=1u ng=1
xmbleedoff pbias EN vddp VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1
* 3.99u rather than 3.78u because the trim units now sink their full share
* on slow transistors too. With 3.78u the gain at ss_cold fell to 3.6 and the
* latch took 16.4 ns for 0.25 LSB.
xmbleedl outl pbias vddp VDDA sg13_lv_pmos w=3.99u l=1u ng=7
xmbleedr outr pbias vddp VDDA sg13_lv_pmos w=3.99u l=1u ng=7

* trim DAC
* A set bit steers its units to outr, which raises the threshold. The units
* are mirrored from a bank of five like them, fed from one tail copy, so the
* step follows the tail's current over process and not the narrow unit's
* own threshold. A unit carries about 0.10 of a tail copy.
xtrimb4 TRIM4 trimb4 VDDA VSSA comparator_inv
xtrimb3 TRIM3 trimb3 VDDA VSSA comparator_inv
xtrimb2 TRIM2 trimb2 VDDA VSSA comparator_inv
xtrimb1 TRIM1 trimb1 VDDA VSSA comparator_inv
xtrimb0 TRIM0 trimb0 VDDA VSSA comparator_inv

* Each bit has one steering pair scaled with its unit count, so every unit
* sees the same switch drop and the binary weights hold at the carries.
xsteerr4 outr TRIM4 unit4 VSSA sg13_lv_nmos w=2.4u l=0.13u ng=2
xsteerl4 outl trimb4 unit4 VSSA sg13_lv_nmos w=2.4u l=0.13u ng=2
xsteerr3 outr TRIM3 unit3 VSSA sg13_lv_nmos w=1.2u l=0.13u ng=1
xsteerl3 outl trimb3 unit3 VSSA sg13_lv_nmos w=1.2u l=0.13u ng=1
xsteerr2 outr TRIM2 unit2 VSSA sg13_lv_nmos w=0.6u l=0.13u ng=1
xsteerl2 outl trimb2 unit2 VSSA sg13_lv_nmos w=0.6u l=0.13u ng=1
xsteerr1 outr TRIM1 unit1 VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1
xsteerl1 outl trimb1 unit1 VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1
xsteerr0 outr TRIM0 unit0 VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1
xsteerl0 outl trimb0 unit0 VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1

* Cascodes hold every unit's drain at the bank's drain voltage, because a
* narrow unit's current moves about 2% per 0.1 V of drain voltage and the
* steering nodes move against the bank's over process. One 0.5u/0.5u
* finger a unit, as in the bank's own cascode.
xcasc4 unit4 ycasc unit4_low VSSA sg13_lv_nmos w=8u l=0.5u ng=16
xcasc3 unit3 ycasc unit3_low VSSA sg13_lv_nmos w=4u l=0.5u ng=8
xcasc2 unit2 ycasc unit2_low VSSA sg13_lv_nmos w=2u l=0.5u ng=4
xcasc1 unit1 ycasc unit1_low VSSA sg13_lv_nmos w=1u l=0.5u ng=2
xcasc0 unit0 ycasc unit0_low VSSA sg13_lv_nmos w=0.5u l=0.5u ng=1
xcaschalf unithalf ycasc unithalf_low VSSA sg13_lv_nmos w=0.5u l=0.5u ng=1

* trim bias
* One tail copy feeds a 5:2 PMOS mirror into the bank, 0.4 of a copy over
* five units. The copy's drain sits near 0.7 V, far above the tail's, and
* carries about 25% more current, which the mirror ratio allows for. The
* PMOS are 4 um long so that the bank's cascode voltage, which moves with
* process, hardly changes the mirror ratio. Wider PMOS held more charge
* against the n-well, and the power-down current was still settling 2 us
* into power-down.
xmtrimref ptrim NBIAS VSSA VSSA sg13_lv_nmos w=2u l=2u ng=1
xmtrimdiode ptrim ptrim vddp VDDA sg13_lv_pmos w=7u l=4u ng=5
xmtrimmirror ycasc ptrim vddp VDDA sg13_lv_pmos w=2.8u l=4u ng=2
xcascbank ycasc ycasc ntrim VSSA sg13_lv_nmos w=2.5u l=0.5u ng=5
xubank1 ntrim ntrim VSSA comparator_trim_unit
xubank2 ntrim ntrim VSSA comparator_trim_unit
xubank3 ntrim ntrim VSSA comparator_trim_unit
xubank4 ntrim ntrim VSSA comparator_trim_unit
xubank5 ntrim ntrim VSSA comparator_trim_unit

* power-down: every trim bias node to its off rail
* An NMOS ties ptrim to vddp, because vddp sinks to about 0.25 V in
* power-down, where a PMOS switch would barely conduct.
xmtrimoff ptrim enb vddp VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1
xmcascoff ycasc enb VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1
xmunitoff ntrim enb VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1

xu4_1 unit4_low ntrim VSSA comparator_trim_unit
xu4_2 unit4_low ntrim VSSA comparator_trim_unit
xu4_3 unit4_low ntrim VSSA comparator_trim_unit
xu4_4 unit4_low ntrim VSSA comparator_trim_unit
xu4_5 unit4_low ntrim VSSA comparator_trim_unit
xu4_6 unit4_low ntrim VSSA comparator_trim_unit
xu4_7 unit4_low ntrim VSSA comparator_trim_unit
xu4_8 unit4_low ntrim VSSA comparator_trim_unit
xu4_9 unit4_low ntrim VSSA comparator_trim_unit
xu4_10 unit4_low ntrim VSSA comparator_trim_unit
xu4_11 unit4_low ntrim VSSA comparator_trim_unit
xu4_12 unit4_low ntrim VSSA comparator_trim_unit
xu4_13 unit4_low ntrim VSSA comparator_trim_unit
xu4_14 unit4_low ntrim VSSA comparator_trim_unit
xu4_15 unit4_low ntrim VSSA comparator_trim_unit
xu4_16 unit4_low ntrim VSSA comparator_trim_unit
xu3_1 unit3_low ntrim VSSA comparator_trim_unit
xu3_2 unit3_low ntrim VSSA comparator_trim_unit
xu3_3 unit3_low ntrim VSSA comparator_trim_unit
xu3_4 unit3_low ntrim VSSA comparator_trim_unit
xu3_5 unit3_low ntrim VSSA comparator_trim_unit
xu3_6 unit3_low ntrim VSSA comparator_trim_unit
xu3_7 unit3_low ntrim VSSA comparator_trim_unit
xu3_8 unit3_low ntrim VSSA comparator_trim_unit
xu2_1 unit2_low ntrim VSSA comparator_trim_unit
xu2_2 unit2_low ntrim VSSA comparator_trim_unit
xu2_3 unit2_low ntrim VSSA comparator_trim_unit
xu2_4 unit2_low ntrim VSSA comparator_trim_unit
xu1_1 unit1_low ntrim VSSA comparator_trim_unit
xu1_2 unit1_low ntrim VSSA comparator_trim_unit
xu0_1 unit0_low ntrim VSSA comparator_trim_unit

* test-mode half step
* One more unit goes to outl while TEST is high, which lowers the threshold
* by half a step, so the production search ends within half a step of zero.
* With TEST low it is steered to VDDA and keeps running, so entering test
* mode moves no bias.
xtestb TEST testb VDDA VSSA comparator_inv
xsteerhalf outl TEST unithalf VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1
xsteerhalfoff VDDA testb unithalf VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1
xuhalf unithalf_low ntrim VSSA comparator_trim_unit

* output equaliser
* A pulse after LATCH falls, eight slow stages long, shorts outl to outr while
* the DAC steps. Four stages left 0.83 mV of residue at ss_cold after a
* full-scale step. The DAC gates then change plates with equal charge on
* their Cgd. Without it, FLIP carried the charge that the saturated outputs
* had left on the DAC gates over to the other top plate (2.4 mV), and codes
* below mid-scale read one low.
xeqlb LATCH latch_b VDDA VSSA comparator_inv
xeqd1 LATCH eqd1 VDDA VSSA comparator_slow_inv
xeqd2 eqd1 eqd2 VDDA VSSA comparator_slow_inv
xeqd3 eqd2 eqd3 VDDA VSSA comparator_slow_inv
xeqd4 eqd3 eqd4 VDDA VSSA comparator_slow_inv
xeqd5 eqd4 eqd5 VDDA VSSA comparator_slow_inv
xeqd6 eqd5 eqd6 VDDA VSSA comparator_slow_inv
xeqd7 eqd6 eqd7 VDDA VSSA comparator_slow_inv
xeqd8 eqd7 eqd8 VDDA VSSA comparator_slow_inv
xeqnand latch_b eqd8 eq_b VDDA VSSA comparator_nand2
xmeq outl eq_b outr VDDA sg13_lv_pmos w=2u l=0.13u ng=1

* StrongARM latch
* NMOS input, because the bleeders hold the preamplifier outputs near 0.8 V.
* outr above outl pulls decr low first, which means CMP = 1. The inputs are
* 0.5 um wide because the kickback of 1 um inputs at the strobe reversed a
* 4 mV output difference at ff_hot on the extraction.
xmltail ltail LATCH VSSA VSSA sg13_lv_nmos w=2u l=0.13u ng=1
xmlinl xl outl ltail VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1
xmlinr xr outr ltail VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1
xmlnl decl decr xl VSSA sg13_lv_nmos w=1u l=0.13u ng=1
xmlnr decr decl xr VSSA sg13_lv_nmos w=1u l=0.13u ng=1
xmlpl decl decr VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
xmlpr decr decl VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
xmlrxl xl LATCH VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1
xmlrxr xr LATCH VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1
xmlrdl decl LATCH VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1
xmlrdr decr LATCH VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1

* set-reset latch and output
* Matched inverters take the latch outputs first. A gate stack whose input
* load depends on the held state would skew small decisions towards the
* previous one.
xsetinv decr set VDDA VSSA comparator_inv
xresetinv decl reset VDDA VSSA comparator_inv
xnorq reset held_bar held VDDA VSSA comparator_nor2
xnorqb set held held_bar VDDA VSSA comparator_nor2
xout held CMP VDDA VSSA comparator_buf
xoutdummy held_bar spare VDDA VSSA comparator_inv

.ends comparator
