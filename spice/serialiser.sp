* serialiser, 8 streams from two 8-symbol words

.subckt serialiser m0 m1 m2 m3 m4 m5 m6 m7 l0 l1 l2 l3 l4 l5 l6 l7 ck2 ck2b c0 c1 c2 c3
+ ms0 ms1 ms2 ms3 ls0 ls1 ls2 ls3 vdd vss

* resample ck2 on c2, high over 2 to 6 UI
* Stream 1 is clocked on c0, exactly where ck2 itself changes, so its select comes from here.
xck2d vdd vss ck2 vdd c2 ck2d vdd vss serialiser_slice

* stream 0, symbols 0 and 4 on c3
xmsb0 m0 m4 ck2 vdd c3 ms0 vdd vss serialiser_slice
xlsb0 l0 l4 ck2 vdd c3 ls0 vdd vss serialiser_slice

* stream 1, symbols 1 and 5 on c0
xmsb1 m1 m5 ck2d vdd c0 ms1 vdd vss serialiser_slice
xlsb1 l1 l5 ck2d vdd c0 ls1 vdd vss serialiser_slice

* stream 2, symbols 2 and 6 on c1
* The latches close while ck2 is high and keep symbols 6 and 7 of the old word after the next word arrives.
xmsb2 m2 m6 ck2b ck2b c1 ms2 vdd vss serialiser_slice
xlsb2 l2 l6 ck2b ck2b c1 ls2 vdd vss serialiser_slice

* stream 3, symbols 3 and 7 on c2
xmsb3 m3 m7 ck2b ck2b c2 ms3 vdd vss serialiser_slice
xlsb3 l3 l7 ck2b ck2b c2 ls3 vdd vss serialiser_slice

.ends
