Deck for the rendering tests
.include $ROOT/spice/driver.sp
.param zq_up = 13
.param part = 3
.control
echo level0 = 1
.endc
.end
