Picquad model: lowpass and buffer

* The core is held at the LO plateau with no RF. The core outputs and the
* buffer gates are held by sources about their operating voltages, so the
* lowpass and the buffer are read element by element.

* supply and reference
Vdd VDD 0 {vdd}
Iref VDD IREF 20u

* pins at rest behind the coupling capacitors
Rrfp RFP 0 50
Rrfn RFN 0 50
Rlop LOP 0 50
Rlon LON 0 50

* blocks

* gain range, first unless a row sets gsel
.param gsel=0
Vgsel GSEL 0 {gsel*vdd}
Xbias VDD 0 IREF vrf_cm vlo_cm vbp vbpc vbn vtn rs GSEL gsel_buf gselb vbh bias
Xinput RFP RFN LOP LON gp gn lp ln bgp bgn blp bln 0 gsel_buf input_network
Xmux VDD 0 0 0 0 vrf_cm vlo_cm vtn gp gn lp ln bgp bgn blp bln testmux
Xcore VDD 0 gp gn lp ln op on vbp vbpc rs vbh gsel_buf gilbert_core
Xlpf op on bp bn 0 gselb lowpass
Xbuf VDD 0 bp bn OUTP OUTN vsink buffer
Xcomp VDD 0 OUTP OUTN 0 comp_dec comparator

* output load
Coutp OUTP 0 250f
Coutn OUTN 0 250f

* sink gate step
Vsink vsink vbn dc 0

* LO gates at the plateau
Egp gp vrf_cm 0 0 0
Egn gn vrf_cm 0 0 0
Elp lp vlo_cm lod 0 0.5
Eln ln vlo_cm lod 0 -0.5
Vlod lod 0 dc {alo}

* hold the core outputs and the buffer gates
Eop op opc od 0 0.5
Eon on opc od 0 -0.5
Vopc opc 0 dc {vop}
Vod od 0 dc 0 ac 0
Ebp bp bpc bd 0 0.5
Ebn bn bpc bd 0 -0.5
Vbpc bpc 0 dc {vbp}
Vbd bd 0 dc 0 ac 0

* quad source push
Ipushsp 0 xcore.sp dc 0 ac 0
Ipushsn 0 xcore.sn dc 0 ac 0

* buffer output push
Ipushp 0 OUTP dc 0 ac 0
Ipushn 0 OUTN dc 0 ac 0

.csparam bufspan={bufspan}
.csparam bufstep={bufstep}
.csparam sinkstep={sinkstep}

.control
set num_threads=1
save i(Eop) i(Eon) i(Ebp) v(OUTP) v(OUTN) v(xcore.sp) v(xcore.sn)
set wr_singlescale
set wr_vecnames
option numdgt=7

* name the negative ends
let buf_neg = -bufspan
let sink_neg = -sinkstep

* drive the core outputs
alter Vod ac = 1
ac lin 1 100e6 100e6
let iop_re = real(i(Eop))
let iop_im = imag(i(Eop))
let ibp_re = real(i(Ebp))
let ibp_im = imag(i(Ebp))
print iop_re iop_im ibp_re ibp_im > model_lowpass_op.txt

* drive the buffer gates
alter Vod ac = 0
alter Vbd ac = 1
ac lin 1 100e6 100e6
let ibp_re = real(i(Ebp))
let ibp_im = imag(i(Ebp))
let vout = v(OUTP) - v(OUTN)
let vout_re = real(vout)
let vout_im = imag(vout)
print ibp_re ibp_im vout_re vout_im > model_lowpass_bp.txt

* push into the buffer outputs
alter Vbd ac = 0
alter Ipushp ac = 0.5
alter Ipushn ac = -0.5
ac lin 1 100e6 100e6
let zbuf = v(OUTP) - v(OUTN)
let zbuf_re = real(zbuf)
let zbuf_im = imag(zbuf)
print zbuf_re zbuf_im > model_buffer_out.txt

* push into the quad sources
alter Ipushp ac = 0
alter Ipushn ac = 0
alter Ipushsp ac = 0.5
alter Ipushsn ac = -0.5
ac lin 11 3.0e9 3.1e9
let zsource = v(xcore.sp) - v(xcore.sn)
let iout = i(Eop) - i(Eon)
let zsource_re = real(zsource)
let zsource_im = imag(zsource)
let iout_re = real(iout)
let iout_im = imag(iout)
wrdata model_source_rf.dat zsource_re zsource_im iout_re iout_im

* sweep the buffer
dc Vbd $&buf_neg $&bufspan $&bufstep
let vout = v(OUTP) - v(OUTN)
let vcm = (v(OUTP) + v(OUTN))/2
wrdata model_buffer.dat vout vcm

* step the sink gates
dc Vsink $&sink_neg $&sinkstep $&sinkstep
let voutp = v(OUTP)
let voutn = v(OUTN)
wrdata model_sink.dat voutp voutn

rusage time
.endc
.end
