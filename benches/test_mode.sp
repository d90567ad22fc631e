Self-test mode, the sequencer driving the whole filter through its 64 cycles
.include spice/elerin_ringamp.spice
.include spice/elerin_tgate.spice
.include spice/elerin_clkgen.spice
.include spice/elerin_bias.spice
.include spice/elerin_window.spice
.include spice/elerin_int1.spice
.include spice/elerin_int2.spice
.include spice/elerin.spice

vdd vdd 0 {vdd}
vss vss 0 0

.param per=10n
vclk clk0 0 pulse({vdd} 0 {per/2} 50p 50p {per/2-50p} {per})
rclk clk0 clk 50

* test mode is entered after the operating point, which does not converge at ss_cold with
* the window enabled, and after three cycles of normal mode
vrst rst0 0 pwl(0 0 2n 0 2.1n {vdd})
vte te0 0 pwl(0 0 {3*per+0.1n} 0 {3*per+0.2n} {vdd})
rrst rst0 rst_n 200
rte te0 test_en 200

* no input signal in test mode
vip inp0 0 0.6
vin inn0 0 0.6
rinp inp0 inp 100
rinn inn0 inn 100

xdut vdd vss clk inp inn outp outn test_en tinj tpol win_hi win_lo elerin

* sequencer, compiled from rtl/ by the control block before the run
abridge [clk rst_n test_en win_hi win_lo] [dclk drst_n dtest_en dwin_hi dwin_lo] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
aseq [dclk drst_n dtest_en dwin_hi dwin_lo]
+ [dtinj dtpol dtest_done dtest_pass dfail5 dfail4 dfail3 dfail2 dfail1 dfail0] selftest
.model selftest d_cosim simulation="ivlng" sim_args=["elerin_selftest.vvp"] delay=1p
aout [dtest_done dtest_pass dfail5 dfail4 dfail3 dfail2 dfail1 dfail0]
+ [test_done test_pass fail5 fail4 fail3 fail2 fail1 fail0] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* tinj and tpol leave the sequencer's flops at the clock-to-output delay and with the output
* edges of the kit's flop at the corner, which the bench command sets from its Liberty
atinj dtinj dtinjq flop_delay
atpol dtpol dtpolq flop_delay
.model flop_delay d_buffer rise_delay={flop_rise_delay} fall_delay={flop_fall_delay}
aflop [dtinjq dtpolq] [tinj0 tpol0] flop_out
.model flop_out dac_bridge out_low=0 out_high={vdd} t_rise={flop_rise_ramp} t_fall={flop_fall_ramp}
rti tinj0 tinj 200
rtp tpol0 tpol 200

* sequencer input pins
cwhi win_hi 0 5f
cwlo win_lo 0 5f

.include benches/filter_fixture.inc

* xspice devices lower trtol to 1, which doubles the run time, so the analog default of
* the other whole-filter decks is kept
.option xtrtol=7

.control
set num_threads=1
shell iverilog -g2012 -o elerin_selftest.vvp $ROOT/tb/elerin_selftest_cosim.sv $ROOT/rtl/elerin_selftest.sv
save v(xdut.strobe) v(tinj) v(win_hi) v(win_lo) v(xdut.vg1p) v(xdut.vg1n) v(test_done) v(test_pass) v(fail5) v(fail4) v(fail3) v(fail2) v(fail1) v(fail0)
* steps of up to 0.4 ns: against 0.1 ns at tt the residues that the window compares moved
* by 0.28 mV at most, and the run took a fifth less time
tran 0.1n 700n 0 0.4n
write test_mode.raw v(xdut.strobe) v(tinj) v(win_hi) v(win_lo) v(xdut.vg1p) v(xdut.vg1n) v(test_done) v(test_pass) v(fail5) v(fail4) v(fail3) v(fail2) v(fail1) v(fail0)
.endc
