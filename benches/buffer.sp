* Column buffer bench

.include benches/pixel.spice

.param row=2.5u
.param full=1.0
.param saturate=3.3

* Supplies
vdda vdda 0 {vdd}
vssa vssa 0 0

* Bias from the OTA's own mirror, IBIAS 5 uA into its pin
* only nbias and pbias are used, so the OTA's inputs sit on VREF
ibias vdda ibias 5u
xota vref vref ota_out ibias nbias pbias vssa vdda vdda vssa ota
cbus ota_out vssa 2p $ estimated bus wire

* Reference through 1 kOhm
vref_source vref_in 0 1.9
xrvref vref_in vref vssa rppd w=1u l=3.6u ; 1 kOhm

* Row controls through 1 kOhm, 1 ns edges
* Select the pixel from the start, so COL sits at its dark level at the operating point and no
* step of COL kicks the still unclamped G
vselect_source select_in 0 {vdd}
xrselect select_in select vssa rppd w=1u l=3.6u ; 1 kOhm
vreset_source reset_in 0 pulse(0 {vdd+1.2} 50n 1n 1n 300n {row})
xrreset reset_in reset vssa rppd w=1u l=3.6u ; 1 kOhm
vtransfer_source transfer_in 0 pulse(0 {vdd} 1300n 1n 1n 200n {row})
xrtransfer transfer_in transfer vssa rppd w=1u l=3.6u ; 1 kOhm
vclamp_source clamp_in 0 pulse(0 {vdd} 400n 1n 1n 800n {row})
xrclamp clamp_in clamp vssa rppd w=1u l=3.6u ; 1 kOhm
vclamp_b_source clamp_b_in 0 pulse({vdd} 0 400n 1n 1n 800n {row})
xrclamp_b clamp_b_in clamp_b vssa rppd w=1u l=3.6u ; 1 kOhm
vwrite_source write_in 0 pulse(0 {vdd} 1600n 1n 1n 750n {row})
xrwrite write_in write vssa rppd w=1u l=3.6u ; 1 kOhm
vwrite_b_source write_b_in 0 pulse({vdd} 0 1600n 1n 1n 750n {row})
xrwrite_b write_b_in write_b vssa rppd w=1u l=3.6u ; 1 kOhm
vcell_source cell_in 0 pulse(0 {vdd} 1600n 1n 1n 700n {row})
xrcell cell_in cell_gate vssa rppd w=1u l=3.6u ; 1 kOhm
vcell_b_source cell_b_in 0 pulse({vdd} 0 1600n 1n 1n 700n {row})
xrcell_b cell_b_in cell_gate_b vssa rppd w=1u l=3.6u ; 1 kOhm

* Signal levels
* row 0 settles the bias, rows 1 to 9 step the pixel input over 1 V, row 10 saturates
vsignal_source signal_in 0 pwl(
+ 0 0
+ {1*row+100n} 0 {1*row+101n} {0*full/8}
+ {2*row+100n} {0*full/8} {2*row+101n} {1*full/8}
+ {3*row+100n} {1*full/8} {3*row+101n} {2*full/8}
+ {4*row+100n} {2*full/8} {4*row+101n} {3*full/8}
+ {5*row+100n} {3*full/8} {5*row+101n} {4*full/8}
+ {6*row+100n} {4*full/8} {6*row+101n} {5*full/8}
+ {7*row+100n} {5*full/8} {7*row+101n} {6*full/8}
+ {8*row+100n} {6*full/8} {8*row+101n} {7*full/8}
+ {9*row+100n} {7*full/8} {9*row+101n} {8*full/8}
+ {10*row+100n} {8*full/8} {10*row+101n} {saturate} )
xrsignal signal_in signal vssa rppd w=1u l=3.6u ; 1 kOhm
xrsignal_reference signal_in signal_reference vssa rppd w=1u l=3.6u ; 1 kOhm

* Pixel and buffer
xpixel col select reset transfer signal vdda vssa pixel
xbuffer col mline clamp clamp_b write write_b vssa vdda vref nbias pbias vdda vssa column_buffer

* Memory cell load
xcell_n mline cell_gate cell vssa sg13_hv_nmos w=2u l=0.45u ; memory cell gate
xcell_p mline cell_gate_b cell vdda sg13_hv_pmos w=1.5u l=0.45u ; memory cell gate
xcell_a cell vssa cap_cmim w=18.25u l=36.5u ; 2 pF cell, two storage units as in the memory
xcell_b cell vssa cap_cmim w=18.25u l=36.5u

* Reference copy with the clip held off
* The tie-offs reach into the copy by its flattened node names, so the cell itself needs no extra port.
xrvref_reference vref_in vref_reference vssa rppd w=1u l=3.6u ; 1 kOhm, its own, so the copy's replica current leaves VREF alone
xrselect_reference select_in select_reference vssa rppd w=1u l=3.6u ; 1 kOhm each, so the copy does not slow the edges above
xrreset_reference reset_in reset_reference vssa rppd w=1u l=3.6u
xrtransfer_reference transfer_in transfer_reference vssa rppd w=1u l=3.6u
xrclamp_reference clamp_in clamp_reference vssa rppd w=1u l=3.6u
xrclamp_b_reference clamp_b_in clamp_b_reference vssa rppd w=1u l=3.6u
xrwrite_reference write_in write_reference vssa rppd w=1u l=3.6u
xrwrite_b_reference write_b_in write_b_reference vssa rppd w=1u l=3.6u
xrcell_reference cell_in cell_gate_reference vssa rppd w=1u l=3.6u
xrcell_b_reference cell_b_in cell_gate_b_reference vssa rppd w=1u l=3.6u
xpixel_reference col_reference select_reference reset_reference transfer_reference signal_reference vdda vssa pixel
xbuffer_reference col_reference mline_reference clamp_reference clamp_b_reference write_reference write_b_reference vssa vdda vref_reference nbias pbias vdda vssa column_buffer
xrclip_off xbuffer_reference.clip_gate vssa vssa rppd w=1u l=3.6u ; 1 kOhm, holds the clip of COL off
xrlift_off xbuffer_reference.lift vssa vssa rppd w=1u l=3.6u ; 1 kOhm, holds the lift of G off
xcell_reference_n mline_reference cell_gate_reference cell_reference vssa sg13_hv_nmos w=2u l=0.45u ; memory cell gate
xcell_reference_p mline_reference cell_gate_b_reference cell_reference vdda sg13_hv_pmos w=1.5u l=0.45u ; memory cell gate
xcell_reference_a cell_reference vssa cap_cmim w=18.25u l=36.5u ; 2 pF cell
xcell_reference_b cell_reference vssa cap_cmim w=18.25u l=36.5u

* Start every node that has no DC path before the first row, in both copies
* Cells at mid range, G at about VCLP and MLINE at about VD, as the clamp and write leave them,
* FD at its reset level and the photogate empty
.ic v(cell)=1.5 v(cell_reference)=1.5
.ic v(xbuffer.g)=1.1 v(xbuffer_reference.g)=1.1 v(mline)=1.9 v(mline_reference)=1.9
.ic v(xpixel.fd)={vdd} v(xpixel.photogate)=0 v(xpixel_reference.fd)={vdd} v(xpixel_reference.photogate)=0

.control
save v(col) v(cell) v(cell_reference) v(vref) v(signal) v(xbuffer.g) v(xbuffer.vbuf)
tran 1n 27.5u 0 5n
linearize v(col) v(cell) v(cell_reference) v(vref) v(signal) v(xbuffer.g) v(xbuffer.vbuf)

* Sample every row on the 1 ns grid
let rows = 11
let row = 2500
let col_dark = vector(rows)
let col_signal = vector(rows)
let stored = vector(rows)
let stored_reference = vector(rows)
let level = vector(rows)
let vd = vector(rows)
let k = 1
while k < rows
  let t_clamp = k*row + 1190
  let t_dark = k*row + 1280
  let t_signal = k*row + 1590
  let t_stored = k*row + 2450
  let vd[k] = v(xbuffer.vbuf)[t_clamp] - v(vref)[t_clamp]
  let col_dark[k] = v(col)[t_dark]
  let col_signal[k] = v(col)[t_signal]
  let stored[k] = v(cell)[t_stored]
  let stored_reference[k] = v(cell_reference)[t_stored]
  let level[k] = v(signal)[t_dark]
  let show_level = level[k]
  let show_dark = col_dark[k]
  let show_signal = col_signal[k]
  let show_stored = stored[k]
  let show_reference = stored_reference[k]
  echo "row $&k: signal $&show_level, col $&show_dark to $&show_signal, stored $&show_stored, without clip $&show_reference"
  let k = k + 1
end

* Fit stored level against the COL step, rows 1 to 9
let n = 9
let step = col_signal[1,n] - col_dark[1,n]
let out = stored[1,n]
let gain = (mean(step*out) - mean(step)*mean(out))/(mean(step*step) - mean(step)^2)
let offset = mean(out) - gain*mean(step)
let residual = out - offset - gain*step
let inl_pct = 100*vecmax(abs(residual))/(gain*(vecmax(step) - vecmin(step)))

* Fit against the pixel-model input
let input = level[1,n]
let slope = (mean(input*out) - mean(input)*mean(out))/(mean(input*input) - mean(input)^2)
let intercept = mean(out) - slope*mean(input)
let residual = out - intercept - slope*input
let inl_signal_pct = 100*vecmax(abs(residual))/abs(slope*(vecmax(input) - vecmin(input)))

* Clip's shift of the in-range levels
let clip_error_mv = 1000*vecmax(abs(stored[1,n] - stored_reference[1,n]))

* Saturated row
let t_start = 10*row + 1300
let t_end = 10*row + 2450
let g_min_v = vecmin(v(xbuffer.g)[t_start,t_end])
let vbuf_min_v = stored[10]

let vd_minus_vref_mv = 1000*vd[1]
let col_dark_v = col_dark[1]
echo "vd_minus_vref_mv = $&vd_minus_vref_mv"
echo "gain = $&gain"
echo "inl_pct = $&inl_pct"
echo "inl_signal_pct = $&inl_signal_pct"
echo "g_min_v = $&g_min_v"
echo "vbuf_min_v = $&vbuf_min_v"
echo "clip_error_mv = $&clip_error_mv"
echo "col_dark_v = $&col_dark_v"
.endc

.end
