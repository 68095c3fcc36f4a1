.subckt cmp inp inn clk rst v vb vdd vss

* tail, on while clk is high
* twice the input width so the tail drops little of the 0.55 V common mode at ss, -20 C
* two fingers about one tail column, so the tail line reaches both sides of the pair alike
xtail tail clk vss vss sg13_lv_nmos w=2u l=0.13u ng=2

* input pair
* 1 um by 0.5 um loads ota2 with 6.5 fF a side once decided, 1.6 fF in reset
* two fingers of 0.5 um each, drawn a b b a about the cell's centre
xinp dia inp tail vss sg13_lv_nmos w=1u l=0.5u ng=2
xinn dib inn tail vss sg13_lv_nmos w=1u l=0.5u ng=2

* cross-coupled pair
* minimum devices, since regeneration speed is not critical in a 1.9 us phase
* two fingers of 0.5 um each, drawn a b b a like the input pair
xna outa outb dia vss sg13_lv_nmos w=1u l=0.13u ng=2
xnb outb outa dib vss sg13_lv_nmos w=1u l=0.13u ng=2
xpa outa outb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
xpb outb outa vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2

* precharge while clk is low
* the inner nodes are precharged too, so no charge from the last decision is left on them
xra outa clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xrb outb clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xrda dia clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xrdb dib clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* output buffers
* equal loads on both outputs, since the latch gates load them unequally in each state and that skews the decision
xbufa seta outa vdd vss sg13g2_buf_1
xbufb setb outb vdd vss sg13g2_buf_1

* nand sr latch, cleared by rst
* outa falls when inp is above inn and sets v
xsetv v seta vb rst vdd vss sg13g2_a21oi_1
xsetvb vb setb v vdd vss sg13g2_nand2_1
.ends cmp
