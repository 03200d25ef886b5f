* serialiser, 8 streams from two 8-symbol words

.subckt serialiser m0 m1 m2 m3 m4 m5 m6 m7 l0 l1 l2 l3 l4 l5 l6 l7 ck2 ck2b c0 c1 c2 c3
+ ms0 ms1 ms2 ms3 ls0 ls1 ls2 ls3 vdd vss

* Times count from the ck2 rising edge that precedes a word, in UI. The word changes in the
* symbol window after that edge and is steady by about 2.5 UI until 8 UI.

* resample ck2 on c2, high over 2 to 6 UI
* Stream 1 is clocked on c0, exactly where ck2 itself changes, so its select comes from here.
* Latch b of streams 1 to 3 is transparent while ck2d is high, after the word has settled,
* and holds from 6 UI until 2 UI of the next word: it closes 2 UI before the next word can
* arrive, so the window's early edge is no race with it, and it opens a clock-to-output
* after the c2 edge that retimes stream 3's symbol 7.
xck2d vdd vss ck2 vdd c2 ck2d vdd vss serialiser_slice

* stream 0, symbols 0 and 4 on c3
* Symbol 4 is retimed at 7 UI, a UI before the next word, so latch b stays transparent.
xmsb0 m0 m4 ck2 vdd c3 ms0 vdd vss serialiser_slice
xlsb0 l0 l4 ck2 vdd c3 ls0 vdd vss serialiser_slice

* stream 1, symbols 1 and 5 on c0
* Symbol 5 is retimed at 8 UI, as the next word arrives, so latch b holds it.
xmsb1 m1 m5 ck2d ck2d c0 ms1 vdd vss serialiser_slice
xlsb1 l1 l5 ck2d ck2d c0 ls1 vdd vss serialiser_slice

* stream 2, symbols 2 and 6 on c1
* Symbol 6 is retimed at 9 UI, in the next word, so latch b holds it.
xmsb2 m2 m6 ck2b ck2d c1 ms2 vdd vss serialiser_slice
xlsb2 l2 l6 ck2b ck2d c1 ls2 vdd vss serialiser_slice

* stream 3, symbols 3 and 7 on c2
* Symbol 7 is retimed at 10 UI, in the next word, so latch b holds it.
xmsb3 m3 m7 ck2b ck2d c2 ms3 vdd vss serialiser_slice
xlsb3 l3 l7 ck2b ck2d c2 ls3 vdd vss serialiser_slice

.ends
