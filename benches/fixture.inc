* flagic's bench fixture: the macro's system, shared by every whole-filter bench; the deck places
* the macro itself (XDUT: flagic, or flagic_core where a bench must reach inside a loop).
* Its parameters and their defaults follow; a deck sets its own after including this file (the
* last .param wins): mode fcode qcode (the codes), vstep tstep (the input step), vin_amp vin_f
* (a sine on VIN), vin_ac (AC on VIN), psr_ac psr_amp (AC and a 20 kHz sine on AVDD), fclk, and
* clkhold: the clock's first level is dvdd*clkhold, so 0 gives a clock that starts low and rises at
* t = 0 (and a clock held low in .op and .ac), 1 a clock held high in .op and .ac.
.param mode=0 fcode=7 qcode=16 vstep=0 tstep=5u vin_amp=0 vin_f=20k vin_ac=0
.param psr_ac=0 psr_amp=0 fclk=1e6 clkhold=0
* Every signal and the clock come through a real source impedance with real edges; supplies from
* {vdd} and {dvdd}; VCM is {vdd/2} through its source impedance; VOUT carries the ADC's 5 pF.
.csparam vdd = {vdd}
.csparam dvdd = {dvdd}
.param vcm = {vdd/2}
.param bit(c, b) = {floor(c/pow(2, b)) - 2*floor(c/pow(2, b+1))}

* AVDD: the regulator's 1 Ohm and the board's 100 nF bypass at the pin; psr_ac and psr_amp put a
* 20 kHz ripple on it where a bench asks (the bypass passes it: its corner is 1.6 MHz).
VAVDD avdd_s 0 dc {vdd} ac {psr_ac} sin({vdd} {psr_amp} 20k 0 0 0)
RAVDD avdd_s avdd 1
CAVDD avdd 0 100n
VDVDD dvdd_s 0 {dvdd}
RDVDD dvdd_s dvdd 1
* VCM: a buffered reference of 50 Ohm output impedance with its 1 nF bypass at the pin.
VVCM vcm_s 0 {vcm}
RVCM vcm_s vcm 50
CVCM vcm 0 1n
* VIN: the sensor-side driver, 1 kOhm: a step of vstep at tstep with a 2 ns edge, a sine, or AC.
VVIN vin_p 0 dc {vcm} pwl(0 {vcm} {tstep} {vcm} {tstep + 2n} {vcm + vstep})
VTONE vin_s vin_p dc 0 ac {vin_ac} sin(0 {vin_amp} {vin_f} 0 0 0)
RVIN vin_s vin 1k
* CLK: the logic's 1 MHz, 50 %, 2 ns edges, through 100 Ohm; it rises at t = 0.
VCLK clk_s 0 pulse({dvdd*clkhold} {dvdd*(1 - clkhold)} 0 2n 2n {0.5/fclk - 2n} {1/fclk})
RCLK clk_s clk 100
* Static code pins from the 1.2 V logic, 1 kOhm each.
VM0 mode0_s 0 {dvdd*bit(mode, 0)}
VM1 mode1_s 0 {dvdd*bit(mode, 1)}
VF0 f0_s 0 {dvdd*bit(fcode, 0)}
VF1 f1_s 0 {dvdd*bit(fcode, 1)}
VF2 f2_s 0 {dvdd*bit(fcode, 2)}
VQ0 q0_s 0 {dvdd*bit(qcode, 0)}
VQ1 q1_s 0 {dvdd*bit(qcode, 1)}
VQ2 q2_s 0 {dvdd*bit(qcode, 2)}
VQ3 q3_s 0 {dvdd*bit(qcode, 3)}
VQ4 q4_s 0 {dvdd*bit(qcode, 4)}
RM0 mode0_s mode0 1k
RM1 mode1_s mode1 1k
RF0 f0_s f0 1k
RF1 f1_s f1 1k
RF2 f2_s f2 1k
RQ0 q0_s q0 1k
RQ1 q1_s q1 1k
RQ2 q2_s q2 1k
RQ3 q3_s q3 1k
RQ4 q4_s q4 1k
* The ADC's input.
CADC vout 0 5p
