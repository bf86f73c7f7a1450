* mmd: multi-modulus divider, four 2/3 cells, ratio 16 + p
.subckt mmd in p0 p1 p2 p3 out vdd vss

* 2/3 chain, modulus control running back from the last cell
Xcell0 in p0 mod1 div0 mod0 vdd vss div23_tspc
Xcell1 div0 p1 mod2 div1 mod1 vdd vss div23
Xcell2 div1 p2 mod3 div2 mod2 vdd vss div23
Xcell3 div2 p3 vdd div3 mod3 vdd vss div23

* Output latch, set as the last cell's output rises and reset as mod2 rises.
* It raises out at the cycle boundary, after every swallow of the cycle, and
* holds it high for 12 input periods where div3 alone gives only 8.
Xset vss vdd div3 out outb NOR2x1_ASAP7_75t_L
Xreset vss vdd mod2 outb out NOR2x1_ASAP7_75t_L

Cdiv0 div0 vss {cwire}
Cdiv1 div1 vss {cwire}
Cdiv2 div2 vss {cwire}
Cdiv3 div3 vss {cwire}
Cmod0 mod0 vss {cwire}
Cmod1 mod1 vss {cwire}
Cmod2 mod2 vss {cwire}
Cmod3 mod3 vss {cwire}
Coutb outb vss {cwire}
.ends mmd
