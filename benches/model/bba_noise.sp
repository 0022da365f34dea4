model bba_noise: the bba's input noise at the tone offset
* ==========================================================================
* bba_noise.sp
* bba input-referred noise with its trim DAC at mid-scale
* ==========================================================================

.include @HEADER@
.include @NETLIST@

vcc     vcc    0 {vdd}
vdl     vddl   0 {vddl}
vlevel  level  0 @VBB@
vin     inp    level dc 0 ac 1
vref    inn    level 0
xbba    inp inn outp outn sump sumn vcc 0 bba
cw_sump sump 0 20f
cw_sumn sumn 0 20f

* the trim DAC loads the summing nodes and adds its own noise there
xdac    vddl 0 0 0 0 0 0 0 sump sumn vcc vddl 0 trim_dac
cl_outp outp 0 0.5p
cl_outn outn 0 0.5p

.control
set num_threads=1
noise v(outp,outn) vin lin 1 100meg 100meg
setplot noise1
let input_noise = inoise_spectrum
print input_noise
.endc

.end
