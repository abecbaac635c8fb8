JASIL loop logic in d_cosim, smoke run
* ==============================================================================
* cosim_smoke.sp  Loop logic through d_cosim and its bridges
* ==============================================================================

.param vdd=1.2
.csparam half_vdd={vdd/2}

* ------------------------------------------------------------------------------
* Logic in d_cosim
* ------------------------------------------------------------------------------

.subckt jasil_logic_cosim
+ rst_n fb dec manual ovr_frac_hold ovr_coarse3 ovr_coarse2 ovr_coarse1 ovr_coarse0 ovr_fine5
+ ovr_fine4 ovr_fine3 ovr_fine2 ovr_fine1 ovr_fine0 ovr_kp4 ovr_kp3 ovr_kp2 ovr_kp1 ovr_kp0
+ gear_kp4 gear_kp3 gear_kp2 gear_kp1 gear_kp0 gear_ki_shift3 gear_ki_shift2 gear_ki_shift1
+ gear_ki_shift0 ovr_frac15 ovr_frac14 ovr_frac13 ovr_frac12 ovr_frac11 ovr_frac10 ovr_frac9
+ ovr_frac8 ovr_frac7 ovr_frac6 ovr_frac5 ovr_frac4 ovr_frac3 ovr_frac2 ovr_frac1 ovr_frac0
+ coarse3 coarse2 coarse1 coarse0 kp4 kp3 kp2 kp1 kp0 frac7 frac6 frac5 frac4 frac3 frac2 frac1
+ frac0 load sdm_rst_b fine63 fine62 fine61 fine60 fine59 fine58 fine57 fine56 fine55 fine54 fine53
+ fine52 fine51 fine50 fine49 fine48 fine47 fine46 fine45 fine44 fine43 fine42 fine41 fine40 fine39
+ fine38 fine37 fine36 fine35 fine34 fine33 fine32 fine31 fine30 fine29 fine28 fine27 fine26 fine25
+ fine24 fine23 fine22 fine21 fine20 fine19 fine18 fine17 fine16 fine15 fine14 fine13 fine12 fine11
+ fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0

.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p

* The output delay stands for a kit flop's clock to output, about 0.25 ns at
* light load in the typical liberty. The path is relative to the folder that
* ngspice runs in.
.model jasil_logic d_cosim simulation="ivlng" sim_args=["build/rtl/jasil_cosim.vvp"] delay=250p

abridge_in [
+ rst_n fb dec manual ovr_frac_hold ovr_coarse3 ovr_coarse2 ovr_coarse1 ovr_coarse0 ovr_fine5
+ ovr_fine4 ovr_fine3 ovr_fine2 ovr_fine1 ovr_fine0 ovr_kp4 ovr_kp3 ovr_kp2 ovr_kp1 ovr_kp0
+ gear_kp4 gear_kp3 gear_kp2 gear_kp1 gear_kp0 gear_ki_shift3 gear_ki_shift2 gear_ki_shift1
+ gear_ki_shift0 ovr_frac15 ovr_frac14 ovr_frac13 ovr_frac12 ovr_frac11 ovr_frac10 ovr_frac9
+ ovr_frac8 ovr_frac7 ovr_frac6 ovr_frac5 ovr_frac4 ovr_frac3 ovr_frac2 ovr_frac1 ovr_frac0
+ ] [
+ d_rst_n d_fb d_dec d_manual d_ovr_frac_hold d_ovr_coarse3 d_ovr_coarse2 d_ovr_coarse1
+ d_ovr_coarse0 d_ovr_fine5 d_ovr_fine4 d_ovr_fine3 d_ovr_fine2 d_ovr_fine1 d_ovr_fine0 d_ovr_kp4
+ d_ovr_kp3 d_ovr_kp2 d_ovr_kp1 d_ovr_kp0 d_gear_kp4 d_gear_kp3 d_gear_kp2 d_gear_kp1 d_gear_kp0
+ d_gear_ki_shift3 d_gear_ki_shift2 d_gear_ki_shift1 d_gear_ki_shift0 d_ovr_frac15 d_ovr_frac14
+ d_ovr_frac13 d_ovr_frac12 d_ovr_frac11 d_ovr_frac10 d_ovr_frac9 d_ovr_frac8 d_ovr_frac7
+ d_ovr_frac6 d_ovr_frac5 d_ovr_frac4 d_ovr_frac3 d_ovr_frac2 d_ovr_frac1 d_ovr_frac0
+ ] logic_in

alogic [
+ d_rst_n d_fb d_dec d_manual d_ovr_frac_hold d_ovr_coarse3 d_ovr_coarse2 d_ovr_coarse1
+ d_ovr_coarse0 d_ovr_fine5 d_ovr_fine4 d_ovr_fine3 d_ovr_fine2 d_ovr_fine1 d_ovr_fine0 d_ovr_kp4
+ d_ovr_kp3 d_ovr_kp2 d_ovr_kp1 d_ovr_kp0 d_gear_kp4 d_gear_kp3 d_gear_kp2 d_gear_kp1 d_gear_kp0
+ d_gear_ki_shift3 d_gear_ki_shift2 d_gear_ki_shift1 d_gear_ki_shift0 d_ovr_frac15 d_ovr_frac14
+ d_ovr_frac13 d_ovr_frac12 d_ovr_frac11 d_ovr_frac10 d_ovr_frac9 d_ovr_frac8 d_ovr_frac7
+ d_ovr_frac6 d_ovr_frac5 d_ovr_frac4 d_ovr_frac3 d_ovr_frac2 d_ovr_frac1 d_ovr_frac0
+ ] [
+ d_coarse3 d_coarse2 d_coarse1 d_coarse0 d_kp4 d_kp3 d_kp2 d_kp1 d_kp0 d_frac7 d_frac6 d_frac5
+ d_frac4 d_frac3 d_frac2 d_frac1 d_frac0 d_load d_sdm_rst_b d_fine63 d_fine62 d_fine61 d_fine60
+ d_fine59 d_fine58 d_fine57 d_fine56 d_fine55 d_fine54 d_fine53 d_fine52 d_fine51 d_fine50
+ d_fine49 d_fine48 d_fine47 d_fine46 d_fine45 d_fine44 d_fine43 d_fine42 d_fine41 d_fine40
+ d_fine39 d_fine38 d_fine37 d_fine36 d_fine35 d_fine34 d_fine33 d_fine32 d_fine31 d_fine30
+ d_fine29 d_fine28 d_fine27 d_fine26 d_fine25 d_fine24 d_fine23 d_fine22 d_fine21 d_fine20
+ d_fine19 d_fine18 d_fine17 d_fine16 d_fine15 d_fine14 d_fine13 d_fine12 d_fine11 d_fine10 d_fine9
+ d_fine8 d_fine7 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0
+ ] jasil_logic

abridge_out [
+ d_coarse3 d_coarse2 d_coarse1 d_coarse0 d_kp4 d_kp3 d_kp2 d_kp1 d_kp0 d_frac7 d_frac6 d_frac5
+ d_frac4 d_frac3 d_frac2 d_frac1 d_frac0 d_load d_sdm_rst_b d_fine63 d_fine62 d_fine61 d_fine60
+ d_fine59 d_fine58 d_fine57 d_fine56 d_fine55 d_fine54 d_fine53 d_fine52 d_fine51 d_fine50
+ d_fine49 d_fine48 d_fine47 d_fine46 d_fine45 d_fine44 d_fine43 d_fine42 d_fine41 d_fine40
+ d_fine39 d_fine38 d_fine37 d_fine36 d_fine35 d_fine34 d_fine33 d_fine32 d_fine31 d_fine30
+ d_fine29 d_fine28 d_fine27 d_fine26 d_fine25 d_fine24 d_fine23 d_fine22 d_fine21 d_fine20
+ d_fine19 d_fine18 d_fine17 d_fine16 d_fine15 d_fine14 d_fine13 d_fine12 d_fine11 d_fine10 d_fine9
+ d_fine8 d_fine7 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0
+ ] [
+ coarse3 coarse2 coarse1 coarse0 kp4 kp3 kp2 kp1 kp0 frac7 frac6 frac5 frac4 frac3 frac2 frac1
+ frac0 load sdm_rst_b fine63 fine62 fine61 fine60 fine59 fine58 fine57 fine56 fine55 fine54 fine53
+ fine52 fine51 fine50 fine49 fine48 fine47 fine46 fine45 fine44 fine43 fine42 fine41 fine40 fine39
+ fine38 fine37 fine36 fine35 fine34 fine33 fine32 fine31 fine30 fine29 fine28 fine27 fine26 fine25
+ fine24 fine23 fine22 fine21 fine20 fine19 fine18 fine17 fine16 fine15 fine14 fine13 fine12 fine11
+ fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ ] logic_out

.ends jasil_logic_cosim

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

vhigh high 0 {vdd}

* fb at 250 MHz, rising edges at 2 ns + 4k ns
vfb fb_source 0 pulse(0 {vdd} 1.99n 20p 20p 1.98n 4n)
rfb fb_source fb 1k
cfb fb 0 2f  $ wire estimate

* dec low for one fb cycle in four, changing on falling edges of fb
vdec dec_source 0 pulse({vdd} 0 3.99n 20p 20p 3.98n 16n)
rdec dec_source dec 1k
cdec dec 0 2f  $ wire estimate

vrst rst_source 0 pwl(0 0 10.99n 0 11.01n {vdd})
rrst rst_source rst_n 1k
crst rst_n 0 2f  $ wire estimate

vmanual manual_source 0 pwl(0 {vdd} 147.99n {vdd} 148.01n 0)
rmanual manual_source manual 1k
cmanual manual 0 2f  $ wire estimate

* Logic with codes tied off
xlogic rst_n fb dec manual 0           $ rst_n fb dec manual ovr_frac_hold
+ high 0 high 0                        $ ovr_coarse 10
+ 0 high 0 high 0 0                    $ ovr_fine 20
+ high high high high high             $ ovr_kp 31
+ 0 0 0 high high                      $ gear_kp 3
+ 0 0 high 0                           $ gear_ki_shift 2
+ high 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0   $ ovr_frac 8000h
+ coarse3 coarse2 coarse1 coarse0 kp4 kp3 kp2 kp1 kp0 frac7 frac6 frac5 frac4 frac3 frac2 frac1
+ frac0 load sdm_rst_b fine63 fine62 fine61 fine60 fine59 fine58 fine57 fine56 fine55 fine54 fine53
+ fine52 fine51 fine50 fine49 fine48 fine47 fine46 fine45 fine44 fine43 fine42 fine41 fine40 fine39
+ fine38 fine37 fine36 fine35 fine34 fine33 fine32 fine31 fine30 fine29 fine28 fine27 fine26 fine25
+ fine24 fine23 fine22 fine21 fine20 fine19 fine18 fine17 fine16 fine15 fine14 fine13 fine12 fine11
+ fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ jasil_logic_cosim

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------

.control
set num_threads=1
tran 10p 400n 0 10p
rusage time

let last = length(time) - 1
let fine_count = 0
let bit = 0
while bit lt 64
  let fine_count = fine_count + (v(fine$&bit)[last] gt half_vdd)
  let bit = bit + 1
end
let frac_code = 0
let bit = 0
while bit lt 8
  let frac_code = frac_code + 2^bit * (v(frac$&bit)[last] gt half_vdd)
  let bit = bit + 1
end
let coarse_code = 8 * (v(coarse3)[last] gt half_vdd) + 4 * (v(coarse2)[last] gt half_vdd)
let coarse_code = coarse_code + 2 * (v(coarse1)[last] gt half_vdd) + (v(coarse0)[last] gt half_vdd)
let kp_code = 16 * (v(kp4)[last] gt half_vdd) + 8 * (v(kp3)[last] gt half_vdd)
let kp_code = kp_code + 4 * (v(kp2)[last] gt half_vdd) + 2 * (v(kp1)[last] gt half_vdd)
let kp_code = kp_code + (v(kp0)[last] gt half_vdd)

* fb at 302 ns is a loop-clock edge
meas tran fb_edge when v(fb)=half_vdd rise=1 td=300n
meas tran load_edge when v(load)=half_vdd rise=1 td=300n
meas tran sdm_release when v(sdm_rst_b)=half_vdd rise=1
let load_lag = load_edge - fb_edge

echo "fine_count = $&fine_count"
echo "frac_code = $&frac_code"
echo "coarse_code = $&coarse_code"
echo "kp_code = $&kp_code"
echo "load_lag = $&load_lag"
echo "sdm_release = $&sdm_release"
.endc

.end
