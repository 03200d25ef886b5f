Channel bench

.include $ROOT/bench/channel.sp

* Bare channel between 100 ohm terminations
* Each side is driven with 1 V of open-circuit swing, so v(outp,outn) is S21 itself. The pulse
* is one 62.5 ps symbol with 15 ps edges.
vbarep barep 0 dc 0 ac 1 pulse(0 1 10p 15p 15p 47.5p)
vbaren baren 0 dc 0 ac 1 180 pulse(0 -1 10p 15p 15p 47.5p)
rbarep barep inp 50
rbaren baren inn 50
xbare inp inn outp outn channel
rbare outp outn 100

* Same symbol through pads and channel
* The near pads are on chip, so they follow the corner's capacitor spread. The far pads belong
* to the receiver and do not.
vsymbolp symbolp 0 dc 0 pulse(0 1 10p 15p 15p 47.5p)
vsymboln symboln 0 dc 0 pulse(0 -1 10p 15p 15p 47.5p)
rsymbolp symbolp nearp 50
rsymboln symboln nearn 50
cnearp nearp 0 {200f*cscale}
cnearn nearn 0 {200f*cscale}
xpads nearp nearn farp farn channel
cfarp farp 0 200f
cfarn farn 0 200f
rreceiver farp farn 100

* Save only what the post script reads
* With every node of the four lines saved, the runs spend more time storing vectors than solving.
.save v(barep) v(baren) v(inp) v(inn) v(outp) v(outn) v(farp) v(farn)

.control
set wr_singlescale
set wr_vecnames

* Write S21 on a 50 MHz grid from DC
ac lin 4001 0 200e9
let s21 = v(outp) - v(outn)
wrdata channel_s21.txt s21

* Write S11 of the bare channel, far end matched
* The differential incident wave is 1 V, so the reflected wave and S11 are v(inp) - v(inn) - 1.
let s11 = v(inp) - v(inn) - 1
wrdata channel_s11.txt s11

* Measure the insertion loss at 8 GHz
let insertion_loss = -db(s21)
meas ac loss_db find insertion_loss at=8e9

* Write both pulses on a 0.5 ps grid
* The post script needs every corner of the pulse and every 62.5 ps UI on a sample, which 1 ps
* would miss. With the 50 MHz S21 grid this step makes a 40000-point FFT.
tran 0.5p 5n 0 0.5p
linearize v(barep) v(baren) v(outp) v(outn) v(farp) v(farn)
let source = v(barep) - v(baren)
let bare = v(outp) - v(outn)
let symbol = v(farp) - v(farn)
wrdata channel_pulse.txt source bare symbol
.endc

.end
