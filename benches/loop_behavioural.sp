behavioural loop: detector, pump, filter, ring and divider as equations
* Development deck and the basis of the split loop form. Every element here is ideal on purpose;
* none of it belongs to the IP. Runs alone: ngspice -b benches/loop_behavioural.sp
.param vdd=0.7 rscale=1 cscale=1
.param fref=250e6 ratio=24 icp=115u kv=1.4e9 f0=6.0e9 v0=0.35 vstart=0.35 start_error=200p
.param rfilter={8k*rscale} c1={8p*cscale} c2={0.2p*cscale}
.options method=trap

* REFERENCE
vref ref 0 pulse(0 {vdd} {0.4*ratio/f0-start_error} 10p 10p {0.5/fref-10p} {1/fref})

* DETECTOR
.model edge adc_bridge(in_low={vdd/2-0.01} in_high={vdd/2+0.01} rise_delay=1p fall_delay=1p)
.model level dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1e-15 t_rise=10p t_fall=10p)
.model flop d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=5p fall_delay=5p)
* the AND's rise delay is the reset pulse
.model gate d_and(rise_delay=50p fall_delay=10p)
.model high d_pullup(load=1e-15)
aedges [ref fb] [dref dfb] edge
aone one high
aup one dref null reset up up_b flop
adown one dfb null reset dn dn_b flop
areset [up dn] reset gate
alevels [up dn] [up_level dn_level] level

* PUMP AND FILTER
bpump 0 vctrl i={icp*(v(up_level)-v(dn_level))}
rfilter vctrl junction {rfilter}
cfilter1 junction 0 {c1}
cfilter2 vctrl 0 {c2}

* RING AND DIVIDER
* the divider's phase in cycles is the ring's frequency over N, integrated
bcount 0 cycles i={(f0+kv*(v(vctrl)-v0))/ratio}
ccount cycles 0 1
bfeedback fb 0 v={vdd/2*(1+tanh(20*sin(2*pi*v(cycles))))}

* the first feedback edge comes 0.4 divider periods after the start, from a low level
.ic v(vctrl)={vstart} v(junction)={vstart} v(cycles)=0.6
.tran 10p 400n 0 20p uic
.control
run
wrdata loop_behavioural.txt v(ref) v(fb) v(vctrl)
.endc
.end
