* itadeg noise: input-referred noise and dynamic range from .noise
.param vdd=3.3 vcm=1.3

.include itadeg_cells.inc

vdd VDD 0 dc {vdd} pwl(0 0 1u {vdd})
ven EN 0 dc {vdd} pwl(0 0 2u 0 3u {vdd})

* differential drive as one source split over both legs, so .noise refers to the whole difference
vcm cm 0 dc {vcm}
vd dd 0 dc 0 ac 1
ep sp cm dd 0 0.5
en sn cm dd 0 -0.5
rsp sp INP 1k noisy=0
rsn sn INN 1k noisy=0

rl OUTP OUTN 20k
cl OUTP OUTN 2p

xdut VDD 0 INP INN OUTP OUTN EN itadeg

.control
* stop on a failed operating point rather than fall back to a transient one
optran 1 1 1 0 0 0

* spot noise at 100 kHz
noise v(outp,outn) vd lin 1 100k 100k
setplot noise1
let vn_nv = inoise_spectrum*1e9
print vn_nv

* integrated output noise over 1 kHz to 1 MHz against a 1 Vpp sine
noise v(outp,outn) vd dec 20 1k 1meg
let dr_db = 20*log10(0.5/sqrt(2)/onoise_total)
print onoise_total dr_db

* wideband SNR, 1 Vpp against the output noise from 1 kHz to 500 MHz, which a sampling ADC folds in
noise v(outp,outn) vd dec 20 1k 500meg
let snr_db = 20*log10(0.5/sqrt(2)/onoise_total)
print onoise_total snr_db

* input-referred noise from 0.1 to 10 Hz, where a bridge signal sits
noise v(outp,outn) vd dec 20 0.1 10
let vn_lf_uv = inoise_total*1e6
print vn_lf_uv

* input-referred density from 100 Hz to 10 MHz for the datasheet
shell rm -f noise_out.txt
noise v(outp,outn) vd dec 20 100 10meg
* go back from the integrated plot to the spectrum, because the plot numbers depend on the runs above
setplot previous
set wr_singlescale
set wr_vecnames
wrdata noise_out.txt inoise_spectrum
.endc
.end
