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
xkk1p kickb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ drives kick and kick_down
xkk2p kickb trackb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ drives kick and kick_down
xkk1n kickb clk kk vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ drives kick and kick_down
xkk2n kk trackb vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ drives kick, kick_down and the eval stage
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

* DAC rails
* In regulation the plates take all their charge from the coarse rails (the
* dirty reservoirs), so dach and dacl carry only the half-step plate and
* leakage. While nulling the coarse rails may still sit at 0 V, so the rails
* move to dach and dacl. The rails are static, so no timing net is needed.
* The rail switches hang on nullb and an inverter of their own, not on the
* nulling pin. On the pin their gates slowed the half-step plate by 0.2 ns
* and cut the null shift at ff_cold, where null rises just after the edge.
xrsp null_rail nullb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum pfet, static rail select
xrsn null_rail nullb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xrhc rail_high null_rail coarse_high vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ static, so width costs no timing, carries the lift of up to 16 units
xrhd rail_high nullb dach vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ as xrhc, while nulling
xrlc rail_low nullb coarse_low vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ static, carries the drop of up to 15 units, lvt at 0.55 V
xrld rail_low null_rail dacl vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ as xrlc, while nulling

* kick steering
* Codes 0 to 15 lift (16 - k) units of the sense gate during the kick and
* codes 17 to 31 drop (k - 16) other units. At code 16 kick_down still
* toggles, but every drop plate is held by its trim PMOS, so nothing moves.
* Every plate rests at the same level whatever the code, so a trim change
* puts no charge on the pins.
xt4bp t4b trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum pfet, twice the nfet
xt4bn t4b trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xku1p kick_up_b kick vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives the lift switch and five rest gates
xku2p kick_up_b t4b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives the lift switch and five rest gates
xku1n kick_up_b kick kua vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ series pair, fast fall starts the lift
xku2n kua t4b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ series pair, fast fall starts the lift
xkd1p kdp kickb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ series pair, fast rise starts the drop
xkd2p kick_down t4b kdp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ series pair, fast rise starts the drop
xkd1n kick_down kickb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives the drop switch and four rest gates
xkd2n kick_down t4b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives the drop switch and four rest gates

* lift plates
* upx is the sign unit's plate and also the common source of the other lift
* groups, so a single switch lifts them all.
xlift upx kick_up_b rail_high vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ shared by 16 units, twice the 8-unit trim PMOS
xuxn upx kick_up_b rail_low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xu3tp up3 trim3 upx vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 8 units, in series with the lift switch
xu3an up3 trim3 rail_low vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 8 units, holds a plate that does not lift
xu3bn up3 kick_up_b rail_low vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 8 units
xu2tp up2 trim2 upx vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ scaled to its 4 units
xu2an up2 trim2 rail_low vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ scaled to its 4 units
xu2bn up2 kick_up_b rail_low vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ scaled to its 4 units
xu1tp up1 trim1 upx vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ scaled to its 2 units
xu1an up1 trim1 rail_low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xu1bn up1 kick_up_b rail_low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xu0tp up0 trim0 upx vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ lvt pfet at its shortest, one-unit switch
xu0an up0 trim0 rail_low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xu0bn up0 kick_up_b rail_low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum

* drop plates
* The PMOS rests are scaled to their units, so every drop group has the same
* time constant and one dummy switch can stand for all of them at code 16.
xdrop drop_common kick_down rail_low vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ shared by 15 units, twice the 8-unit trim NMOS
xd3tn dn3 trim3 drop_common vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 8 units, lvt: its source sits near 0.55 V
xd3ap dn3 trim3 rail_high vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 8 units, holds the plate at code 16
xd3bp dn3 kick_down rail_high vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 8 units, returns a dropped plate
xd2tn dn2 trim2 drop_common vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ scaled to its 4 units
xd2ap dn2 trim2 rail_high vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ scaled to its 4 units
xd2bp dn2 kick_down rail_high vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ scaled to its 4 units
xd1tn dn1 trim1 drop_common vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ scaled to its 2 units
xd1ap dn1 trim1 rail_high vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ scaled to its 2 units
xd1bp dn1 kick_down rail_high vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ lvt pfet at its shortest
xd0tn dn0 trim0 drop_common vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ lvt: its source sits near 0.55 V
xd0ap dn0 trim0 rail_high vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ lvt pfet at its shortest, one-unit switch
xd0bp dn0 kick_down rail_high vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ lvt pfet at its shortest, one-unit switch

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
* The ref-side plates rest on the rails through switches that match the
* sense side at code 16. At eval the pair lifts both gates, and plates behind
* a switch follow a gate for a moment, so bare dummies on the rails gave the
* sense gate a different divider and a code-16 trip of up to 0.7 mV. At code
* 16 every lift plate is joined through its trim PMOS to upx, so one switch
* matches them exactly.
xdup dummy_up vdd rail_low vss sky130_fd_pr__nfet_01v8 w=2.76 l=0.15 ad=0.8004 as=0.8004 pd=6.1 ps=6.1  $ xuxn and xu3bn to xu0bn together
xddn dummy_down vss rail_high vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.35 ad=2.175 as=2.175 pd=15.58 ps=15.58  $ xd3ap to xd0ap together

* DAC units, ref gate
xcru3a gate_r dummy_up sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36  $ DAC unit, 1.36 um square
xcru3b gate_r dummy_up sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36  $ DAC unit, 1.36 um square
xcru3c gate_r dummy_up sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36  $ DAC unit, 1.36 um square
xcru3d gate_r dummy_up sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36  $ DAC unit, 1.36 um square
xcru3e gate_r dummy_up sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36  $ DAC unit, 1.36 um square
xcru3f gate_r dummy_up sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36  $ DAC unit, 1.36 um square
xcru3g gate_r dummy_up sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36  $ DAC unit, 1.36 um square
xcru3h gate_r dummy_up sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36  $ DAC unit, 1.36 um square
xcru2a gate_r dummy_up sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36  $ DAC unit, 1.36 um square
xcru2b gate_r dummy_up sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36  $ DAC unit, 1.36 um square
xcru2c gate_r dummy_up sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36  $ DAC unit, 1.36 um square
xcru2d gate_r dummy_up sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36  $ DAC unit, 1.36 um square
xcru1a gate_r dummy_up sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36  $ DAC unit, 1.36 um square
xcru1b gate_r dummy_up sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36  $ DAC unit, 1.36 um square
xcru0a gate_r dummy_up sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36  $ DAC unit, 1.36 um square
xcrux gate_r dummy_up sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36  $ DAC unit, 1.36 um square
xcrd3a gate_r dummy_down sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36  $ DAC unit, 1.36 um square
xcrd3b gate_r dummy_down sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36  $ DAC unit, 1.36 um square
xcrd3c gate_r dummy_down sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36  $ DAC unit, 1.36 um square
xcrd3d gate_r dummy_down sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36  $ DAC unit, 1.36 um square
xcrd3e gate_r dummy_down sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36  $ DAC unit, 1.36 um square
xcrd3f gate_r dummy_down sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36  $ DAC unit, 1.36 um square
xcrd3g gate_r dummy_down sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36  $ DAC unit, 1.36 um square
xcrd3h gate_r dummy_down sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36  $ DAC unit, 1.36 um square
xcrd2a gate_r dummy_down sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36  $ DAC unit, 1.36 um square
xcrd2b gate_r dummy_down sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36  $ DAC unit, 1.36 um square
xcrd2c gate_r dummy_down sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36  $ DAC unit, 1.36 um square
xcrd2d gate_r dummy_down sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36  $ DAC unit, 1.36 um square
xcrd1a gate_r dummy_down sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36  $ DAC unit, 1.36 um square
xcrd1b gate_r dummy_down sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36  $ DAC unit, 1.36 um square
xcrd0a gate_r dummy_down sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36  $ DAC unit, 1.36 um square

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
cw_rhi rail_high vss 4f
cw_rlo rail_low vss 3f
cw_ns null_rail vss 1f
cw_dc drop_common vss 2f
cw_du dummy_up vss 7.7f
cw_dd dummy_down vss 7.2f
cw_u3 up3 vss 3.8f
cw_u2 up2 vss 1.9f
cw_u1 up1 vss 1f
cw_u0 up0 vss 0.5f
cw_ux upx vss 0.5f
cw_d3 dn3 vss 3.8f
cw_d2 dn2 vss 1.9f
cw_d1 dn1 vss 1f
cw_d0 dn0 vss 0.5f
cw_nl botnl vss 0.5f
cw_ms mid_s vss 0.3f
cw_mr mid_r vss 0.3f
cw_ab above vss 2f
cw_rd ready vss 2f
.ends comparator_nmos
