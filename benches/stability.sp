* loop gain of the sink regulation loop and of the replica loop, by voltage and current injection
.include ../spice/stim_analog.spice
.include parts.sp

.param code=1 instim=0
vhigh vddh 0 {vdd}
vlow vddl 0 {vddl}
xref x reference_source

* probes at the two loop breaks, driver side first
vprobe_x xf x dc 0 ac 0
iprobe_x 0 x dc 0 ac 0
vprobe_cg cgs cg dc 0 ac 0
iprobe_cg 0 cg dc 0 ac 0

vsw0 b0 0 {vddl * (code - 2 * floor(code / 2))}
vsw1 b1 0 {vddl * (floor(code / 2) - 2 * floor(code / 4))}
vsw2 b2 0 {vddl * (floor(code / 4) - 2 * floor(code / 8))}
vsw3 b3 0 {vddl * (floor(code / 8) - 2 * floor(code / 16))}
vsw4 b4 0 {vddl * (floor(code / 16) - 2 * floor(code / 32))}
vsw5 b5 0 {vddl * (floor(code / 32) - 2 * floor(code / 64))}
vpark park 0 {vddl * (1 - instim)}
vstim stim 0 {vddl * instim}
xsite vddh vddl x xf cg cgs vddl we ce 0 b0 b1 b2 b3 b4 b5 park stim 0 stim driven_analog

* in stim the series capacitors, a few ohms at the loop frequencies, stand as their mid-phase voltage
vcharge ce l1 {0.26 * instim}
rtissue l1 we 10k

.control
set wr_singlescale
set wr_vecnames
foreach instim 0 1
  foreach code 1 8 63
    alterparam code = $code
    alterparam instim = $instim
    reset

    alter vprobe_cg acmag = 1
    ac dec 20 100 1g
    let re_driver = real(v(cg))
    let im_driver = imag(v(cg))
    let re_load = real(v(cgs))
    let im_load = imag(v(cgs))
    set fname = loop_cg_code{$code}_stim{$instim}_v.txt
    wrdata $fname re_driver im_driver re_load im_load
    alter vprobe_cg acmag = 0
    alter iprobe_cg acmag = 1
    ac dec 20 100 1g
    let re_load_current = real(-i(vprobe_cg))
    let im_load_current = imag(-i(vprobe_cg))
    set fname = loop_cg_code{$code}_stim{$instim}_i.txt
    wrdata $fname re_load_current im_load_current
    alter iprobe_cg acmag = 0

    alter vprobe_x acmag = 1
    ac dec 20 100 1g
    let re_driver = real(v(x))
    let im_driver = imag(v(x))
    let re_load = real(v(xf))
    let im_load = imag(v(xf))
    set fname = loop_x_code{$code}_stim{$instim}_v.txt
    wrdata $fname re_driver im_driver re_load im_load
    alter vprobe_x acmag = 0
    alter iprobe_x acmag = 1
    ac dec 20 100 1g
    let re_load_current = real(-i(vprobe_x))
    let im_load_current = imag(-i(vprobe_x))
    set fname = loop_x_code{$code}_stim{$instim}_i.txt
    wrdata $fname re_load_current im_load_current
    alter iprobe_x acmag = 0
  end
end
.endc
.end
