* kit MOS noise, a copy of the DAC's reference diode
{header}
itest 0 d dc 10u ac 1
xm1 d d 0 0 sg13_lv_nmos w=6u l=2u ng=3 ad=1.36p pd=9.36u as=1.36p ps=9.36u $ the reference diode of the band DAC

.control
set num_threads=1
set filetype=ascii
op
noise v(d) itest dec 10 10 10meg 1
setplot previous
write mos_noise.raw
.endc
.end
