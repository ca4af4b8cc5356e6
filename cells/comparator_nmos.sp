* Double-tail comparator with NMOS input pair, sampled inputs and a 5-bit MIM threshold DAC
.subckt comparator_nmos clk sense ref nulling trim4 trim3 trim2 trim1 trim0 dach dacl coarse_high coarse_low above ready vdd vss
* The null port is named nulling inside: ngspice takes a net called null as
* one global node, which would tie the five comparators together.

* clock phases
* Each phase waits for the one before it, so the order is track open, kick,
* eval on the rising edge and kick low, eval low, track closed on the falling
* edge without a delay line.
xtk1p tk1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ series pair, twice the pulldown
xtk2p track eval tk1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ series pair, twice the pulldown
xtk1n track clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ fast fall, sets the sampling instant
xtk2n track eval vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ fast fall, sets the sampling instant
xtbp trackb track vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ drives the PMOS switch gates
xtbn trackb track vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ drives the PMOS switch gates
xkk1p kickb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ drives kick_down and the slow stage
xkk2p kickb trackb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ drives kick_down and the slow stage
xkk1n kickb clk kk vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ drives kick_down and the slow stage
xkk2n kk trackb vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ drives kick_down and the slow stage
xkip kick kickb vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ drives kick_up_b and the half-step plate
xkin kick kickb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ drives kick_up_b and the half-step plate
xlbp evalb kick vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ long channel, lets the plates settle before eval
xlbn evalb kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long channel, lets the plates settle before eval
xeip eval evalb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ drives the tail and both resets
xein eval evalb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ drives the tail and both resets

* null select, break before make
* Each NAND waits for the other switch's gate to be high, so the reservoir
* and the ref pin never meet.
xnbp nullb nulling vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum pfet, twice the nfet
xnbn nullb nulling vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xsl1ap sel_s nullb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum pfet, twice the nfet
xsl1bp sel_s sel_r vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum pfet, twice the nfet
xsl1an sel_s nullb sl1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ two in series, doubled
xsl1bn sl1 sel_r vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ two in series, doubled
xsl2ap sel_r nulling vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum pfet, twice the nfet
xsl2bp sel_r sel_s vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum pfet, twice the nfet
xsl2an sel_r nulling sl2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ two in series, doubled
xsl2bn sl2 sel_s vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ two in series, doubled

* input select, PMOS only
* At 1.25 V an NMOS switch is off, so the wide lvt PMOS carries the 0.9 V
* track current alone.
xs1sp sense sel_s in_s vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ static, wide for a short track time constant
xs2sp ref sel_r in_s vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ copy of the sense path switch
xs3rp ref vss in_r vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ ref side copy, held on
xs4rp ref vdd in_r vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ ref side copy, held off

* sampling switches
xtssp in_s trackb gate_s vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ PMOS only, wide for the 0.9 V track current
xtsrp in_r trackb gate_r vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ copy of the sense side

* pin-side dummies
* A dummy turns on one inverter after its switch has opened and takes back
* the channel charge that the switch left on the pin side. Without it the ref
* pin, on 10 pF, moved three times as far as the 50 pF sense reservoir.
xtdip track_d trackb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives both dummy gates
xtdin track_d trackb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ fast fall, the dummies must be on well before eval
xtdsp in_s track_d in_s vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ half of xtssp, the pin side's share of its charge
xtdrp in_r track_d in_r vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ half of xtsrp, the pin side's share of its charge

* sampling caps
* Made of the 1.36 um DAC unit, so the step ratio holds over the MIM edge
* corners. m is safe here: a mismatch of the sampling cap only scales the step.
xcss gate_s vss sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36 m=199  $ 1.1 pF gate total sets the step near 2.9 mV
xcsr gate_r vss sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36 m=199  $ 1.1 pF gate total sets the step near 2.9 mV

* shared DAC phases
* Codes 0 to 15 lift (16 - k) units of the sense gate during the kick,
* codes 16 to 31 drop (k - 16) other units, so code 16 moves nothing. Every
* plate rests at the same level whatever the code, so a trim change puts no
* charge on the pins.
xt4bp t4b trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum pfet, twice the nfet
xt4bn t4b trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
* drop enable, above code 16 only
* At code 16 no DAC switch toggles, so no switch charge reaches the pins.
xdnap down_b trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, static decode
xdn3p dn_a trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, static decode
xdn2p dn_b trim2 dn_a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, static decode
xdn1p dn_c trim1 dn_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, static decode
xdn0p down_b trim0 dn_c vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, static decode
xdnan down_b trim4 dn_d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xdn3n dn_d trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xdn2n dn_d trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xdn1n dn_d trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xdn0n dn_d trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum

* rest gates
* They follow clk or kick, whichever is later to fall, so a plate's lift or
* drop path is off before its rest path opens, and the rest path is off before
* track opens.
xckap ck1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ series pair
xckbp ckn kick ck1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ series pair
xckan ckn clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xckbn ckn kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xckip ck ckn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum pfet, twice the nfet
xckin ck ckn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xkuap kick_up_b t4b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives the rest gates of the lifted plates
xkubp kick_up_b ck vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives the rest gates of the lifted plates
xkuan kick_up_b t4b kua vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ series pair, drives the rest gates of the lifted plates
xkubn kua ck vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ series pair, drives the rest gates of the lifted plates
xkdap kda down_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ series pair, drives the rest gates of the dropped plates
xkdbp kick_down ckn kda vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ series pair, drives the rest gates of the dropped plates
xkdan kick_down down_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ slow fall, so the plates return after the rest rail has moved to its coarse rail
xkdbn kick_down ckn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ slow fall, so the plates return after the rest rail has moved to its coarse rail

* coarse and fine windows
* The plates take their charge from the coarse rails (vrefp_dirty and
* vrefn_dirty at the top) first and finish on dach and dacl, so the pins carry
* only the remainder. slow falls a few hundred ps ahead of eval and ends the
* coarse part of the kick. It rises slowly after the kick, which holds the
* rest window open. The coarse and fine rails are within a few mV in
* regulation, so the short overlap of coarse and fine costs nothing. While
* nulling the coarse rails may sit at 0 V, so only the fine path is used.
xslp slow kick vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long channel, sets the rest window
xsln slow kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long channel, sets the coarse window
xfnap fine slow vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum pfet, twice the nfet
xfnbp fine nullb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum pfet, twice the nfet
xfnan fine slow fn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ series pair
xfnbn fn nullb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ series pair
xcrp coarse fine vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum pfet, twice the nfet
xcrn coarse fine vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum

* lift gates, coarse then fine
xcut4p cu_b t4b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives five lift gates
xcukip cu_b kick vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives five lift gates
xcucop cu_b coarse vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives five lift gates
xcu1n cu_b t4b cu1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ series stack, drives five lift gates
xcu2n cu1 kick cu2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ series stack, drives five lift gates
xcu3n cu2 coarse vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ series stack, drives five lift gates
xfut4p fu_b t4b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives five lift gates
xfukip fu_b kick vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives five lift gates
xfufip fu_b fine vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives five lift gates
xfu1n fu_b t4b fu1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ series stack, drives five lift gates
xfu2n fu1 kick fu2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ series stack, drives five lift gates
xfu3n fu2 fine vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ series stack, drives five lift gates

* drop gates, coarse then fine
xcd1p cd1 down_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ series stack, drives four drop gates
xcd2p cd2 kickb cd1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ series stack, drives four drop gates
xcd3p cd fine cd2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ series stack, drives four drop gates
xcddon cd down_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives four drop gates
xcdkin cd kickb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives four drop gates
xcdfin cd fine vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives four drop gates
xfd1p fd1 down_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ series stack, drives four drop gates
xfd2p fd2 kickb fd1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ series stack, drives four drop gates
xfd3p fd coarse fd2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ series stack, drives four drop gates
xfddon fd down_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives four drop gates
xfdkin fd kickb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives four drop gates
xfdcon fd coarse vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives four drop gates

* rest rail windows
* Lifted plates fall back onto rest_low and dropped ones rise back onto
* rest_high. Each rest rail sits on its coarse rail in the coarse part of the
* return and again in the coarse part of the kick, and on dacl or dach for the
* rest of the cycle. The kick window is there because the plates' rest
* switches open at the rising edge and drop their channel charge on the rest
* rail, which dach and dacl used to take. The fine rail switches are small and
* the coarse ones turn off slowly, so little of their own charge reaches the
* pins.
xwcbp clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum pfet, twice the nfet
xwcbn clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum

* window_b, low for clk low with fine or clk high with coarse
xwa1p wa clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum pfet, twice the nfet
xwa2p wa fine vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum pfet, twice the nfet
xwa3p window_b clk wa vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum pfet, twice the nfet
xwa4p window_b coarse wa vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum pfet, twice the nfet
xwa1n window_b clkb wa1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ two in series, doubled
xwa2n wa1 fine vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ two in series, doubled
xwa3n window_b clk wa2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ two in series, doubled
xwa4n wa2 coarse vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ two in series, doubled

* rest_low
xwl1p ru1 trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ series stack, opens the rest window ahead of the plates
xwl2p ru2 window_b ru1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ series stack, opens the rest window ahead of the plates
xwl3p ruc nulling ru2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ series stack, opens the rest window ahead of the plates
xwltrn ruc trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xwlnun ruc nulling vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xwlwin ruc window_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ slow fall, so the coarse switch hands its charge back to coarse_low
xwlbp rub ruc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum pfet, twice the nfet
xwlbn rub ruc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum

* rest_high
xwh1p rd1 down_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ series stack, opens the rest window ahead of the plates
xwh2p rd2 window_b rd1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ series stack, opens the rest window ahead of the plates
xwh3p rdc nulling rd2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ series stack, opens the rest window ahead of the plates
xwhdon rdc down_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xwhnun rdc nulling vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xwhwin rdc window_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xwhbp rdb rdc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ slow rise, so the coarse switch hands its charge back to coarse_high
xwhbn rdb rdc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xrlc rest_low ruc coarse_low vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ carries the fall of up to 16 units
xrlf rest_low rub dacl vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ sets the rest level after the coarse window, small for little switch charge
xrhc rest_high rdb coarse_high vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ carries the rise of up to 15 units
xrhf rest_high rdc dach vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ sets the rest level after the coarse window, small for little switch charge

* plate drivers
* A lifted plate rises through its coarse or fine PMOS and its trim PMOS, and
* rests on rest_low. A dropped plate falls through its trim NMOS and its
* coarse or fine NMOS, and rests on rest_high.
xu3cp u3p cu_b coarse_high vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 8 units, series pull-up
xu3fp u3p fu_b dach vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 8 units, series pull-up
xu3tp up3 trim3 u3p vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 8 units, series pull-up
xu3an up3 trim3 rest_low vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 8 units
xu3bn up3 kick_up_b rest_low vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 8 units
xu2cp u2p cu_b coarse_high vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ scaled to its 4 units, series pull-up
xu2fp u2p fu_b dach vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ scaled to its 4 units, series pull-up
xu2tp up2 trim2 u2p vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ scaled to its 4 units, series pull-up
xu2an up2 trim2 rest_low vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ scaled to its 4 units
xu2bn up2 kick_up_b rest_low vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ scaled to its 4 units
xu1cp u1p cu_b coarse_high vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ scaled to its 2 units, series pull-up
xu1fp u1p fu_b dach vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ scaled to its 2 units, series pull-up
xu1tp up1 trim1 u1p vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ scaled to its 2 units, series pull-up
xu1an up1 trim1 rest_low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ scaled to its 2 units
xu1bn up1 kick_up_b rest_low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ scaled to its 2 units
xu0cp u0p cu_b coarse_high vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ lvt pfet at its shortest, one-unit switch
xu0fp u0p fu_b dach vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ lvt pfet at its shortest, one-unit switch
xu0tp up0 trim0 u0p vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ lvt pfet at its shortest, one-unit switch
xu0an up0 trim0 rest_low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xu0bn up0 kick_up_b rest_low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xd3ap dn3 trim3 rest_high vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 8 units
xd3bp dn3 kick_down rest_high vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 8 units
xd3tn dn3 trim3 d3n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 8 units, series pull-down
xd3cn d3n cd coarse_low vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 8 units, series pull-down
xd3fn d3n fd dacl vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 8 units, series pull-down
xd2ap dn2 trim2 rest_high vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ scaled to its 4 units
xd2bp dn2 kick_down rest_high vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ scaled to its 4 units
xd2tn dn2 trim2 d2n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ scaled to its 4 units, series pull-down
xd2cn d2n cd coarse_low vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ scaled to its 4 units, series pull-down
xd2fn d2n fd dacl vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ scaled to its 4 units, series pull-down
xd1ap dn1 trim1 rest_high vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ scaled to its 2 units
xd1bp dn1 kick_down rest_high vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ scaled to its 2 units
xd1tn dn1 trim1 d1n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ scaled to its 2 units, series pull-down
xd1cn d1n cd coarse_low vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ scaled to its 2 units, series pull-down
xd1fn d1n fd dacl vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ scaled to its 2 units, series pull-down
xd0ap dn0 trim0 rest_high vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ lvt pfet at its shortest, one-unit switch
xd0bp dn0 kick_down rest_high vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ lvt pfet at its shortest, one-unit switch
xd0tn dn0 trim0 d0n vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ lvt: its source sits near 0.55 V
xd0cn d0n cd coarse_low vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ lvt: its source sits near 0.55 V
xd0fn d0n fd dacl vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ lvt: its source sits near 0.55 V

* sign unit, lifted for every code below 16
xuxcp upx cu_b coarse_high vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ lvt pfet at its shortest, one-unit switch
xuxfp upx fu_b dach vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ lvt pfet at its shortest, one-unit switch
xuxn upx kick_up_b rest_low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum

* half-step plate, ref side, dropped during the kick while nulling
* It moves only while nulling, when the coarse rails may sit at 0 V, so it
* stays on dach and dacl.
xnlap botnl nulling dach vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ lvt pfet at its shortest, one-unit switch
xnlbp botnl kick dach vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ lvt pfet at its shortest, one-unit switch
xnlan botnl nulling nl vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ lvt: its source sits at dacl
xnlbn nl kick dacl vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ lvt: its source sits at dacl

* DAC units, sense gate
xcu3a gate_s up3 sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36  $ DAC unit, 1.36 um square
xcu3b gate_s up3 sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36  $ DAC unit, 1.36 um square
xcu3c gate_s up3 sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36  $ DAC unit, 1.36 um square
xcu3d gate_s up3 sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36  $ DAC unit, 1.36 um square
xcu3e gate_s up3 sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36  $ DAC unit, 1.36 um square
xcu3f gate_s up3 sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36  $ DAC unit, 1.36 um square
xcu3g gate_s up3 sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36  $ DAC unit, 1.36 um square
xcu3h gate_s up3 sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36  $ DAC unit, 1.36 um square
xcu2a gate_s up2 sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36  $ DAC unit, 1.36 um square
xcu2b gate_s up2 sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36  $ DAC unit, 1.36 um square
xcu2c gate_s up2 sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36  $ DAC unit, 1.36 um square
xcu2d gate_s up2 sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36  $ DAC unit, 1.36 um square
xcu1a gate_s up1 sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36  $ DAC unit, 1.36 um square
xcu1b gate_s up1 sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36  $ DAC unit, 1.36 um square
xcu0a gate_s up0 sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36  $ DAC unit, 1.36 um square
xcux gate_s upx sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36  $ DAC unit, 1.36 um square
xcd3a gate_s dn3 sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36  $ DAC unit, 1.36 um square
xcd3b gate_s dn3 sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36  $ DAC unit, 1.36 um square
xcd3c gate_s dn3 sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36  $ DAC unit, 1.36 um square
xcd3d gate_s dn3 sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36  $ DAC unit, 1.36 um square
xcd3e gate_s dn3 sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36  $ DAC unit, 1.36 um square
xcd3f gate_s dn3 sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36  $ DAC unit, 1.36 um square
xcd3g gate_s dn3 sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36  $ DAC unit, 1.36 um square
xcd3h gate_s dn3 sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36  $ DAC unit, 1.36 um square
xcd2a gate_s dn2 sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36  $ DAC unit, 1.36 um square
xcd2b gate_s dn2 sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36  $ DAC unit, 1.36 um square
xcd2c gate_s dn2 sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36  $ DAC unit, 1.36 um square
xcd2d gate_s dn2 sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36  $ DAC unit, 1.36 um square
xcd1a gate_s dn1 sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36  $ DAC unit, 1.36 um square
xcd1b gate_s dn1 sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36  $ DAC unit, 1.36 um square
xcd0a gate_s dn0 sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36  $ DAC unit, 1.36 um square

* ref-side dummy holds
* Each dummy group rests on the rest rail of its sense-side group through a
* switch of the same size, held on. At eval the pair lifts both gates, and
* plates behind a switch follow a gate for a moment, so bare dummies on the
* rails gave the sense gate a different divider and a code-16 trip of up to
* 0.7 mV.
xdu3 dum_u3 vdd rest_low vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as xu3bn
xdu2 dum_u2 vdd rest_low vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as xu2bn
xdu1 dum_u1 vdd rest_low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as xu1bn
xdu0 dum_u0 vdd rest_low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as xu0bn
xdux dum_ux vdd rest_low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as xuxn
xdd3 dum_d3 vss rest_high vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as xd3ap and xd3bp together
xdd2 dum_d2 vss rest_high vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as xd2ap and xd2bp together
xdd1 dum_d1 vss rest_high vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as xd1ap and xd1bp together
xdd0 dum_d0 vss rest_high vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as xd0ap and xd0bp together

* DAC units, ref gate
xcru3a gate_r dum_u3 sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36  $ DAC unit, 1.36 um square
xcru3b gate_r dum_u3 sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36  $ DAC unit, 1.36 um square
xcru3c gate_r dum_u3 sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36  $ DAC unit, 1.36 um square
xcru3d gate_r dum_u3 sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36  $ DAC unit, 1.36 um square
xcru3e gate_r dum_u3 sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36  $ DAC unit, 1.36 um square
xcru3f gate_r dum_u3 sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36  $ DAC unit, 1.36 um square
xcru3g gate_r dum_u3 sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36  $ DAC unit, 1.36 um square
xcru3h gate_r dum_u3 sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36  $ DAC unit, 1.36 um square
xcru2a gate_r dum_u2 sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36  $ DAC unit, 1.36 um square
xcru2b gate_r dum_u2 sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36  $ DAC unit, 1.36 um square
xcru2c gate_r dum_u2 sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36  $ DAC unit, 1.36 um square
xcru2d gate_r dum_u2 sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36  $ DAC unit, 1.36 um square
xcru1a gate_r dum_u1 sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36  $ DAC unit, 1.36 um square
xcru1b gate_r dum_u1 sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36  $ DAC unit, 1.36 um square
xcru0a gate_r dum_u0 sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36  $ DAC unit, 1.36 um square
xcrux gate_r dum_ux sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36  $ DAC unit, 1.36 um square
xcrd3a gate_r dum_d3 sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36  $ DAC unit, 1.36 um square
xcrd3b gate_r dum_d3 sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36  $ DAC unit, 1.36 um square
xcrd3c gate_r dum_d3 sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36  $ DAC unit, 1.36 um square
xcrd3d gate_r dum_d3 sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36  $ DAC unit, 1.36 um square
xcrd3e gate_r dum_d3 sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36  $ DAC unit, 1.36 um square
xcrd3f gate_r dum_d3 sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36  $ DAC unit, 1.36 um square
xcrd3g gate_r dum_d3 sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36  $ DAC unit, 1.36 um square
xcrd3h gate_r dum_d3 sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36  $ DAC unit, 1.36 um square
xcrd2a gate_r dum_d2 sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36  $ DAC unit, 1.36 um square
xcrd2b gate_r dum_d2 sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36  $ DAC unit, 1.36 um square
xcrd2c gate_r dum_d2 sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36  $ DAC unit, 1.36 um square
xcrd2d gate_r dum_d2 sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36  $ DAC unit, 1.36 um square
xcrd1a gate_r dum_d1 sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36  $ DAC unit, 1.36 um square
xcrd1b gate_r dum_d1 sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36  $ DAC unit, 1.36 um square
xcrd0a gate_r dum_d0 sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36  $ DAC unit, 1.36 um square

* half-step pairs, two units in series
* The middle node is reset to dacl while tracking because nothing else
* gives it a DC level. The sense side pair never moves and only matches load.
xcnsa mid_s gate_s sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36  $ DAC unit, 1.36 um square
xcnsb mid_s dach sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36  $ DAC unit, 1.36 um square
xmids mid_s track dacl vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds a DC level only
xcnra mid_r gate_r sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36  $ DAC unit, 1.36 um square
xcnrb mid_r botnl sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36  $ DAC unit, 1.36 um square
xmidr mid_r track dacl vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds a DC level only

* first stage
xtail src eval vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16  $ first-stage current, integration speed
xins di_s gate_s src vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74  $ WL for 2.7 mV pair sigma, wide for gm/Id and first-stage gain
xinr di_r gate_r src vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74  $ WL for 2.7 mV pair sigma, wide for gm/Id and first-stage gain
xpres di_s eval vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.6 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ area for matched release of di, its mismatch was the largest offset term
xprer di_r eval vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.6 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ area for matched release of di, its mismatch was the largest offset term

* latch
xlt lt evalb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74  $ latch tail, scaled with the latch pairs
xlps out_s out_r lt vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ area for latch offset, short L keeps regeneration fast
xlpr out_r out_s lt vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ area for latch offset, short L keeps regeneration fast
xlns out_s out_r vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ area for latch offset, short L keeps regeneration fast
xlnr out_r out_s vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ area for latch offset, short L keeps regeneration fast
xlis out_s di_s vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ latch input, area for offset
xlir out_r di_r vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ latch input, area for offset

* output buffers
* Each latch output sees one inverter, so its load does not depend on the
* held decision and the held state cannot bias the next one.
xbsp osb out_s vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum pfet, twice the nfet
xbsn osb out_s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xbrp orb out_r vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum pfet, twice the nfet
xbrn orb out_r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum

* decision hold, NAND set-reset latch, read out at above
xq1p above osb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum pfet, twice the nfet
xq2p above qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum pfet, twice the nfet
xq1n above osb qx vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ two in series, doubled
xq2n qx qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ two in series, doubled
xqb1p qb orb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum pfet, twice the nfet
xqb2p qb above vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum pfet, twice the nfet
xqb1n qb orb qbx vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ two in series, doubled
xqb2n qbx above vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ two in series, doubled

* ready, once the hold latch has taken the decision
* ready = (osb low and qb low) or (orb low and above low), an OAI22. While
* both latch outputs rise together on a near-tie, neither term is true, so
* ready cannot start a packet that above would then leave.
xrd1p ready osb rdu1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ series pair, drives the phase generator
xrd2p rdu1 qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ series pair, drives the phase generator
xrd3p ready orb rdu2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ series pair, drives the phase generator
xrd4p rdu2 above vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ series pair, drives the phase generator
xrd1n ready osb rdx vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ series with the orb group, clears ready at reset
xrd2n ready qb rdx vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ series with the orb group, clears ready at reset
xrd3n rdx orb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ series with the osb group, clears ready at reset
xrd4n rdx above vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ series with the osb group, clears ready at reset

* wire loads
* DAC bottom plates carry 10% of their MIM to the substrate.
cw_gs gate_s vss 8f
cw_gr gate_r vss 8f
cw_ins in_s vss 5f
cw_inr in_r vss 5f
cw_ds di_s vss 2f
cw_dr di_r vss 2f
cw_os out_s vss 2f
cw_or out_r vss 2f
cw_src src vss 1f
cw_lt lt vss 1f
cw_tk track vss 4f
cw_tb trackb vss 4f
cw_td track_d vss 2f
cw_ev eval vss 3f
cw_eb evalb vss 2f
cw_kk kick vss 2f
cw_kb kickb vss 2f
cw_ku kick_up_b vss 3f
cw_kd kick_down vss 3f
cw_u3 up3 vss 3.8f
cw_u2 up2 vss 1.9f
cw_u1 up1 vss 1f
cw_u0 up0 vss 0.5f
cw_ux upx vss 0.5f
cw_du3 dum_u3 vss 3.8f
cw_du2 dum_u2 vss 1.9f
cw_du1 dum_u1 vss 1f
cw_du0 dum_u0 vss 0.5f
cw_dux dum_ux vss 0.5f
cw_dd3 dum_d3 vss 3.8f
cw_dd2 dum_d2 vss 1.9f
cw_dd1 dum_d1 vss 1f
cw_dd0 dum_d0 vss 0.5f
cw_d3 dn3 vss 3.8f
cw_d2 dn2 vss 1.9f
cw_d1 dn1 vss 1f
cw_d0 dn0 vss 0.5f
cw_nl botnl vss 0.5f
cw_ms mid_s vss 0.3f
cw_mr mid_r vss 0.3f
cw_ab above vss 2f
cw_rd ready vss 2f
cw_rl rest_low vss 3f
cw_rh rest_high vss 4f
cw_cu cu_b vss 3f
cw_fu fu_b vss 3f
cw_cd cd vss 3f
cw_fd fd vss 3f
cw_sl slow vss 1f
cw_fi fine vss 2f
cw_co coarse vss 2f
cw_win window_b vss 1f
cw_ck ck vss 1f
cw_ckn ckn vss 1f
.ends comparator_nmos
