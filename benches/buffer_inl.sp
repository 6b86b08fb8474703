buffer_inl bench: pixel model and column buffer writing one memory cell, stored level against pixel input

.include benches/pixel.spice

* Solver
* KLU orders the matrix alike at every corner
.option klu

.param row=2.5u
.param levels=11
.param full=1.0

* Supplies
vdda vdda 0 {vdd}
vssa vssa 0 0

* Reference through 1 kOhm
vvref vref_source 0 1.9
rvref vref_source vref 1k

* Bias from kit-device mirrors fed by 5 uA
* nbias from five 2u/4u fingers, so one buffer unit of 2u/4u carries 1 uA
ibias vdda nbias 5u
xnbias_diode nbias nbias vssa vssa sg13_hv_nmos w=10u l=4u ng=5
* pbias from one 4u/4u diode carrying one nbias unit's 1 uA
xpbias_sink pbias nbias vssa vssa sg13_hv_nmos w=2u l=4u
xpbias_diode pbias pbias vdda vdda sg13_hv_pmos w=4u l=4u

* Row controls through 1 kOhm, 1 ns edges, one row each 2.5 us
* Select the pixel from the start, so COL sits at its dark level at the operating point
vselect_source select_in 0 {vdd}
rselect select_in select 1k
vreset_source reset_in 0 pulse(0 {vdd+1.2} 50n 1n 1n 300n {row})
rreset reset_in reset 1k
vtransfer_source transfer_in 0 pulse(0 {vdd} 1300n 1n 1n 200n {row})
rtransfer transfer_in transfer 1k
vclamp_source clamp_in 0 pulse(0 {vdd} 400n 1n 1n 800n {row})
rclamp clamp_in clamp 1k
vclamp_b_source clamp_b_in 0 pulse({vdd} 0 400n 1n 1n 800n {row})
rclamp_b clamp_b_in clamp_b 1k
vwrite_source write_in 0 pulse(0 {vdd} 1600n 1n 1n 750n {row})
rwrite write_in write 1k
vwrite_b_source write_b_in 0 pulse({vdd} 0 1600n 1n 1n 750n {row})
rwrite_b write_b_in write_b 1k

* Cell select opens 50 ns before write, as every frame row does
vcell_source cell_in 0 pulse(0 {vdd} 1600n 1n 1n 700n {row})
rcell cell_in cell_gate 1k
vcell_b_source cell_b_in 0 pulse({vdd} 0 1600n 1n 1n 700n {row})
rcell_b cell_b_in cell_gate_b 1k

* Pixel-model input
* row 0 settles the bias, rows 1 to 11 step the input from 0 to 1 V in tenths
vsignal_source signal_in 0 pwl(
+ 0 0
+ {2*row+100n} 0 {2*row+101n} {1*full/10}
+ {3*row+100n} {1*full/10} {3*row+101n} {2*full/10}
+ {4*row+100n} {2*full/10} {4*row+101n} {3*full/10}
+ {5*row+100n} {3*full/10} {5*row+101n} {4*full/10}
+ {6*row+100n} {4*full/10} {6*row+101n} {5*full/10}
+ {7*row+100n} {5*full/10} {7*row+101n} {6*full/10}
+ {8*row+100n} {6*full/10} {8*row+101n} {7*full/10}
+ {9*row+100n} {7*full/10} {9*row+101n} {8*full/10}
+ {10*row+100n} {8*full/10} {10*row+101n} {9*full/10}
+ {11*row+100n} {9*full/10} {11*row+101n} {10*full/10} )
rsignal signal_in signal 1k

* Pixel and buffer
xpixel col select reset transfer signal vdda vssa pixel
xbuffer col mline clamp clamp_b write write_b vssa vdda vref nbias pbias vdda vssa column_buffer

* Memory cell: the column's select pair and two storage units
xcell_n mline cell_gate cell vssa sg13_hv_nmos w=2u l=0.45u ; memory cell select
xcell_p mline cell_gate_b cell vdda sg13_hv_pmos w=1.5u l=0.45u ; memory cell select
xcell_a cell vssa cap_cmim w=18.25u l=36.5u ; storage unit, 1 pF
xcell_b cell vssa cap_cmim w=18.25u l=36.5u ; storage unit, 1 pF

* Start the nodes that have no DC path before the first row
* the cell at mid range, G at about VCLP, MLINE at about VD, FD at its reset level, the photogate empty
.ic v(cell)=1.5 v(xbuffer.g)=1.1 v(mline)=1.9 v(xpixel.fd)={vdd} v(xpixel.photogate)=0

.control
save v(cell) v(signal) v(xbuffer.vbuf) v(vref)
tran 1n 30u 0 5n
linearize v(cell) v(signal) v(xbuffer.vbuf) v(vref)

* Stored level after each row's write, pixel input at the row's start, on the 1 ns grid
let rows = 11
let row = 2500
let input = vector(rows)
let stored = vector(rows)
let k = 0
while k < rows
  let t_input = (k + 1)*row + 1280
  let t_stored = (k + 1)*row + 2450
  let input[k] = v(signal)[t_input]
  let stored[k] = v(cell)[t_stored]
  let show_input = input[k]
  let show_stored = stored[k]
  let number = k + 1
  echo "row $&number: input $&show_input V, stored $&show_stored V"
  let k = k + 1
end

* Least-squares line of stored level against input
let slope = (mean(input*stored) - mean(input)*mean(stored))/(mean(input*input) - mean(input)^2)
let intercept = mean(stored) - slope*mean(input)
let residual = stored - intercept - slope*input
let span = abs(slope*(vecmax(input) - vecmin(input)))
let inl_pct = 100*vecmax(abs(residual))/span

* End points, for reference
let end_slope = (stored[rows - 1] - stored[0])/(input[rows - 1] - input[0])
let end_residual = stored - stored[0] - end_slope*(input - input[0])
let inl_end_pct = 100*vecmax(abs(end_residual))/span

let span_v = span
echo "gain = $&slope"
echo "span_v = $&span_v"
echo "inl_end_pct = $&inl_end_pct"
echo "inl_pct = $&inl_pct"
.endc

.end
