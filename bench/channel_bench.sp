Channel bench

.include $ROOT/bench/channel.sp

* Drive one line of the pair in each path
* The two lines of the channel are uncoupled and both return to ground, so under the
* differential drive (+1 V and -1 V through 50 ohm) each carries exactly half of every
* differential voltage, and the midpoint of the 100 ohm receiver stays at ground. Each path
* is therefore one channel_line into 50 ohm, and its differential voltages are twice the
* line's own, which halves the run. A coupled pair needs both lines back.

* Bare channel between 100 ohm terminations
* Each side is driven with 1 V of open-circuit swing, so 2*v(outp) is S21 itself. The pulse
* is one 62.5 ps symbol with 15 ps edges.
vbarep barep 0 dc 0 ac 1 pulse(0 1 10p 15p 15p 47.5p)
rbarep barep inp 50
xbare inp outp channel_line
rbare outp 0 50

* Same symbol through pads and channel
* The near pad is on chip, so it follows the corner's capacitor spread. The far pad belongs
* to the receiver and does not.
vsymbolp symbolp 0 dc 0 pulse(0 1 10p 15p 15p 47.5p)
rsymbolp symbolp nearp 50
cnearp nearp 0 {200f*cscale}
xpads nearp farp channel_line
cfarp farp 0 200f
rreceiver farp 0 50

* Save only what the post script reads
* With every node of the lines saved, the runs spend more time storing vectors than solving.
.save v(barep) v(inp) v(outp) v(farp)

.control
set wr_singlescale
set wr_vecnames

* Write S21 on a 50 MHz grid from DC
ac lin 4001 0 200e9
let s21 = 2*v(outp)
wrdata channel_s21.txt s21

* Write S11 of the bare channel, far end matched
* The differential incident wave is 1 V, so the reflected wave and S11 are 2*v(inp) - 1.
let s11 = 2*v(inp) - 1
wrdata channel_s11.txt s11

* Measure the insertion loss at 8 GHz
let insertion_loss = -db(s21)
meas ac loss_db find insertion_loss at=8e9

* Write both pulses on a 0.5 ps grid
* The post script needs every corner of the pulse and every 62.5 ps UI on a sample, which 1 ps
* would miss. With the 50 MHz S21 grid this step makes a 40000-point FFT.
tran 0.5p 5n 0 0.5p
linearize v(barep) v(outp) v(farp)
let source = 2*v(barep)
let bare = 2*v(outp)
let symbol = 2*v(farp)
wrdata channel_pulse.txt source bare symbol
.endc

.end
