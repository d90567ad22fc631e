filter gain, two-tone coherent record
.include spice/elerin_int1.spice
.include spice/elerin_int2.spice
.include spice/elerin.spice

vdd vdd 0 {vdd}
vss vss 0 0

* clock, 100 MHz through 50 ohm, 50 ps edges, high at the start
vclk clk0 0 pulse({vdd} 0 5n 50p 50p 4.95n 10n)
rclk clk0 clk 50

* two tones at bins 1 and 10 of a 100-sample record, 0.2 V differential each,
* after 20 cycles in which the filter's transient decays
.param a1=0.1 a2=0.1 vin_cm=0.6
vtp inp0 0 sin({vin_cm} {a1} 1meg 0 0 0)
vtp2 inp1 inp0 sin(0 {a2} 10meg 0 0 0)
vtn inn0 0 sin({vin_cm} {-a1} 1meg 0 0 0)
vtn2 inn1 inn0 sin(0 {-a2} 10meg 0 0 0)
rinp inp1 inp 100
rinn inn1 inn 100

* test inputs held off
vte test_en 0 0
vti tinj 0 0
vtp3 tpol 0 0

xdut vdd vss clk inp inn outp outn test_en tinj tpol win_hi win_lo elerin

.include benches/filter_fixture.inc

.control
set num_threads=1
save v(outp) v(outn) v(inp) v(inn) v(xdut.p1) v(xdut.v1p) v(xdut.v1n)
tran 0.1n 1.21u
write filter_gain.raw v(outp) v(outn) v(inp) v(inn) v(xdut.p1) v(xdut.v1p) v(xdut.v1n)
rusage all
shell sh $ROOT/benches/ngspice_cpu.sh
.endc
