toulane lane: one data lane and the forwarded clock through the channel
* ---------------------------------------------------------------------------
* lane.sp    data lane and clock lane through the package channel
* ---------------------------------------------------------------------------

* Timeline at 0.5 ns per UI, 244 UI in all
*   0 ns       TX phases start, tx rstb low
*   1 ns       tx rstb released, tx_clkdiv starts on ck0 two ck180 edges later
*   first clk250 edge    TX word 0 registered, one word per edge after it
*   words 0-3            PRBS7 from seed 7f, a preamble while the RX starts
*   words 4-9            alignment word 0f35 three times, bit 0 first
*   words 10 on          PRBS7 from seed 55 to the end, the checked part
*   12 ns      rx rstb released, rx_clkdiv starts two ph9 edges later
*   122 ns     end, ten aligned RX words after the first alignment word

* corner, cells, channel, levels and launch delay, written by lane.py
.include lane_setup.spice

* ---------------------------------------------------------------------------
* Supplies, one per block group
* ---------------------------------------------------------------------------

Vtxser  vtxser  0 {vdd}
Vtxdrv  vtxdrv  0 {vdd}
Vtxclk  vtxclk  0 {vdd}
Vrxclk  vrxclk  0 {vdd}
Vsamp   vsamp   0 {vdd}
Vdemux  vdemux  0 {vdd}
Vckser  vckser  0 {vdd}
Vckdrv  vckdrv  0 {vdd}
Vckclk  vckclk  0 {vdd}
Vclkrx  vclkrx  0 {vdd}
Vtxdiv  vtxdiv  0 {vdd}
Vrxdiv  vrxdiv  0 {vdd}

* ---------------------------------------------------------------------------
* TX phases and resets
* ---------------------------------------------------------------------------

* The phases are B-sources with the PULSE waveform (50 ps edges, 0.95 ns
* high, 2 ns period). Each PULSE corner is a breakpoint, after which ngspice
* restarts the whole lane at first order and a tenth of the step.
.func phase(t, delay) {max(t - delay, 0) - 2n*floor(max(t - delay, 0)/2n)}
Bck0    ck0s    0 V = pwl(phase(time, 0.25n), 0, 0, 50p, vdd, 1n, vdd, 1.05n, 0, 2n, 0)
Bck90   ck90s   0 V = pwl(phase(time, 0.75n), 0, 0, 50p, vdd, 1n, vdd, 1.05n, 0, 2n, 0)
Bck180  ck180s  0 V = pwl(phase(time, 1.25n), 0, 0, 50p, vdd, 1n, vdd, 1.05n, 0, 2n, 0)
Bck270  ck270s  0 V = pwl(phase(time, 1.75n), 0, 0, 50p, vdd, 1n, vdd, 1.05n, 0, 2n, 0)
Rck0    ck0s    ck0    100
Rck90   ck90s   ck90   100
Rck180  ck180s  ck180  100
Rck270  ck270s  ck270  100

Vtrst   trsts   0 PWL(0 0 1n 0 1.1n {vdd})
Rtrst   trsts   trstb  1k
Vrrst   rrsts   0 PWL(0 0 12n 0 12.1n {vdd})
Rrrst   rrsts   rrstb  1k

* ---------------------------------------------------------------------------
* TX logic
* ---------------------------------------------------------------------------

* The logic is not IP here. Its word flops step through words.state on the
* transistor clk250, and each output leaves after the Liberty launch delay
* through about 1 kohm, the drive of a small standard cell.
Clogic  tclk250 0 20f
Aclk    [tclk250] [lclk] logic_in
Azero   lzero logic_zero
Awords  [lzero] lclk lzero [w0 w1 w2 w3 w4 w5 w6 w7] logic_words
Aout    [w0 w1 w2 w3 w4 w5 w6 w7] [wa0 wa1 wa2 wa3 wa4 wa5 wa6 wa7] logic_out
Rw0     wa0     d0     1k
Rw1     wa1     d1     1k
Rw2     wa2     d2     1k
Rw3     wa3     d3     1k
Rw4     wa4     d4     1k
Rw5     wa5     d5     1k
Rw6     wa6     d6     1k
Rw7     wa7     d7     1k

.model logic_in    adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model logic_zero  d_pulldown
.model logic_words d_state(clk_delay={launch_ns*1e-9} reset_delay=1n state_file="words.state" reset_state=0)
.model logic_out   dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)

* ---------------------------------------------------------------------------
* Lanes and slice
* ---------------------------------------------------------------------------

Xdata d0 d1 d2 d3 d4 d5 d6 d7 tclk250 ck0 ck90 ck180 ck270 txpad
+ rxpad vref ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 cal
+ trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim0_5 trim0_6
+ trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5 trim1_6
+ trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim2_5 trim2_6
+ trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim3_5 trim3_6
+ trim4_0 trim4_1 trim4_2 trim4_3 trim4_4 trim4_5 trim4_6
+ trim5_0 trim5_1 trim5_2 trim5_3 trim5_4 trim5_5 trim5_6
+ trim6_0 trim6_1 trim6_2 trim6_3 trim6_4 trim6_5 trim6_6
+ trim7_0 trim7_1 trim7_2 trim7_3 trim7_4 trim7_5 trim7_6
+ trim8_0 trim8_1 trim8_2 trim8_3 trim8_4 trim8_5 trim8_6
+ trim9_0 trim9_1 trim9_2 trim9_3 trim9_4 trim9_5 trim9_6
+ trim10_0 trim10_1 trim10_2 trim10_3 trim10_4 trim10_5 trim10_6
+ trim11_0 trim11_1 trim11_2 trim11_3 trim11_4 trim11_5 trim11_6
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11
+ dout12 dout13 dout14 dout15 dout16 dout17 dout18 dout19 dout20 dout21 dout22 dout23 rclk250
+ 0 vtxser vtxdrv vtxclk vrxclk vsamp vdemux lane_data

Xclock tclk250 ck0 ck90 ck180 ck270 cktxpad ckrxpad ckrx
+ 0 vckser vckdrv vckclk vclkrx lane_clock

Xslice ck0 ck180 trstb tclk250 ph9d rrstb rclk250 0 vtxdiv vrxdiv slice

* ---------------------------------------------------------------------------
* Channel and aggressors
* ---------------------------------------------------------------------------

Xchan3  aggn1 txpad aggn2 aggf1 rxpad aggf2 0 toulane_channel3_pads
Xchan1  cktxpad ckrxpad 0 toulane_channel1_pads

* aggressor sources, written by lane.py
.include aggressors.spice
Ragg1   agg1s   aggn1  50
Ragg2   agg2s   aggn2  50

* aggressor receivers, twelve sampler inputs of about 68 fF and their wire
Caggf1  aggf1   0 850f
Caggf2  aggf2   0 850f

* ---------------------------------------------------------------------------
* RX bench
* ---------------------------------------------------------------------------

Vvref   vrefs   0 {vdd/2}
Rvref   vrefs   vref   500

* cal and trim sources, written by lane.py
.include trims.spice

* The DLL is the bench's, as the specification places it. It senses the
* rx_clkrx output through a 20 fF load and delays it by k*T/12 in lossless
* lines matched at both ends, so each far end carries the sensed clock at
* unity gain. Each phase reaches its rx_clkbuf through 100 ohm.
Cdll    ckrx    0 20f
Edll    dllsrc  0 ckrx 0 2
Rsrc0   dllsrc  dll0    50
Rsrc1   dllsrc  dlli1   50
Rsrc2   dllsrc  dlli2   50
Rsrc3   dllsrc  dlli3   50
Rsrc4   dllsrc  dlli4   50
Rsrc5   dllsrc  dlli5   50
Rsrc6   dllsrc  dlli6   50
Rsrc7   dllsrc  dlli7   50
Rsrc8   dllsrc  dlli8   50
Rsrc9   dllsrc  dlli9   50
Rsrc10  dllsrc  dlli10  50
Rsrc11  dllsrc  dlli11  50
T1      dlli1   0 dll1   0 z0=50 td=166.667p rel=10
T2      dlli2   0 dll2   0 z0=50 td=333.333p rel=10
T3      dlli3   0 dll3   0 z0=50 td=500p rel=10
T4      dlli4   0 dll4   0 z0=50 td=666.667p rel=10
T5      dlli5   0 dll5   0 z0=50 td=833.333p rel=10
T6      dlli6   0 dll6   0 z0=50 td=1000p rel=10
T7      dlli7   0 dll7   0 z0=50 td=1166.667p rel=10
T8      dlli8   0 dll8   0 z0=50 td=1333.333p rel=10
T9      dlli9   0 dll9   0 z0=50 td=1500p rel=10
T10     dlli10  0 dll10  0 z0=50 td=1666.667p rel=10
T11     dlli11  0 dll11  0 z0=50 td=1833.333p rel=10
Rterm0   dll0    0 50
Rterm1   dll1    0 50
Rterm2   dll2    0 50
Rterm3   dll3    0 50
Rterm4   dll4    0 50
Rterm5   dll5    0 50
Rterm6   dll6    0 50
Rterm7   dll7    0 50
Rterm8   dll8    0 50
Rterm9   dll9    0 50
Rterm10  dll10   0 50
Rterm11  dll11   0 50
Rph0     dll0    ph0     100
Rph1     dll1    ph1     100
Rph2     dll2    ph2     100
Rph3     dll3    ph3     100
Rph4     dll4    ph4     100
Rph5     dll5    ph5     100
Rph6     dll6    ph6     100
Rph7     dll7    ph7     100
Rph8     dll8    ph8     100
Rph9     dll9    ph9     100
Rph10    dll10   ph10    100
Rph11    dll11   ph11    100
Rph9d   dll9     ph9d    100

* logic inputs on the RX word bus
Cd0     dout0   0 5f
Cd1     dout1   0 5f
Cd2     dout2   0 5f
Cd3     dout3   0 5f
Cd4     dout4   0 5f
Cd5     dout5   0 5f
Cd6     dout6   0 5f
Cd7     dout7   0 5f
Cd8     dout8   0 5f
Cd9     dout9   0 5f
Cd10    dout10  0 5f
Cd11    dout11  0 5f
Cd12    dout12  0 5f
Cd13    dout13  0 5f
Cd14    dout14  0 5f
Cd15    dout15  0 5f
Cd16    dout16  0 5f
Cd17    dout17  0 5f
Cd18    dout18  0 5f
Cd19    dout19  0 5f
Cd20    dout20  0 5f
Cd21    dout21  0 5f
Cd22    dout22  0 5f
Cd23    dout23  0 5f
Crclk   rclk250 0 20f

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------

* XSPICE parts would otherwise cut trtol to 1 and multiply the time points
* of the whole transistor lane. Only the TX logic model is event-driven, and
* its launch jitter of one time step is small against its 4 ns window.
.option xtrtol=7 klu reltol=2e-3

.control
set num_threads=1
set filetype=binary
save v(rxpad) v(vref) v(rclk250) v(txpad) v(ckrxpad) v(ckrx) v(tclk250)
save v(xdata.xsmp0.gp) v(xdata.xsmp0.gn)
save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
save v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
save v(dout16) v(dout17) v(dout18) v(dout19) v(dout20) v(dout21) v(dout22) v(dout23)
save i(vtxser) i(vtxdrv) i(vtxclk) i(vrxclk) i(vsamp) i(vdemux)
save i(vckser) i(vckdrv) i(vckclk) i(vclkrx) i(vtxdiv) i(vrxdiv)
tran 20p 122n 0 50p
rusage all
write lane.raw
echo lane_run_done = 1
quit
.endc

.end
