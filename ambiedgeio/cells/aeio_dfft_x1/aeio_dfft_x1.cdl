* aeio_dfft_x1: dual-edge flip-flop, 1.2 V core (vdd/vss), drive x1: Q takes D on both edges of CLK.
* Clocked-CMOS (C2MOS) latch-MUX with shared clock transistors after Nedovic and Oklobdzija,
* "Dual-Edge Triggered Storage Elements and Clocking Strategy for Low-Power Systems" (IEEE
* Transactions on VLSI Systems, 2005), section IV-A "Latch-MUX", Fig. 5(b).  The LVS reference of
* its layout (generator.py): keep the device names.
* Sizes: search.md found them on this netlist alone (no wiring, no junction area); drawn and
* extracted, internal nodes carry 5-10 fF of wiring and the cell missed the function
* check at ss and at slow (Q late and kicked by D through coupling and shared-node charge).  The
* latch, MUX and clock-pair devices went to 0.6u (n) / 0.8u (p), the clock inverter to 0.8u/1.2u,
* the buffer to 0.8u/1.2u and the output to 2u/3u: the smallest of the sizes tried that pass at
* all seven function points post-layout (search.md, "Post-layout").  L = 0.13u everywhere.
*
* Latch L is transparent while CLK is low, latch H while CLK is high; the MUX passes the opaque
* latch to y.  Every clocked stage is a C2MOS inverter with its clock devices at the rails:
*   fwd_L  D  -> xl  (MPDL/MNDL)   on pair pfl/nfl (MPFWL gate CLK, MNFWL gate clkb)
*   fwd_H  D  -> xh  (MPDH/MNDH)   on pair pfh/nfh (MPFWH gate clkb, MNFWH gate CLK)
*   fb_L   xlb -> xl (MPFL/MNFL) and mux_L xl -> y (MPML/MNML)   share pair ph/nh (MPH clkb, MNH CLK)
*   fb_H   xhb -> xh (MPFH/MNFH) and mux_H xh -> y (MPMH/MNMH)   share pair pl/nl (MPL CLK, MNL clkb)
* xlb, xhb: each latch's own inverter (MPIL/MNIL, MPIH/MNIH).  y -> yb -> Q: the output buffer.
* Polarity: xl = !D, y = D, Q = D.
*
* Which stages share: a pair that is off leaves its node (ph, nh, ...) floating, joining the drains
* of the data devices on it that conduct.  fb_L (gate xlb) conducts its pmos only with xl = 1,
* mux_L (gate xl) only with xl = 0: never both, so ph/nh never join two nodes, and at the capture
* edge both stages turn on with gates that are already right (no race).  The paper's three-way
* share would add fwd_H to ph/nh: while L is transparent fwd_H's pmos (D = 0) and fb_L's (xl = 1)
* both conduct and short xh to xl whenever H holds the other value: fb_L moved onto fwd_H's pair
* (the wrong way, tests/test_sequential_function.py) draws microamps and loses Q in static hold.
* Feedback taken from y instead (safe while static) races at every capture edge: the new
* latch's feedback sees the old y.
* iovdd, iovss: the ring's 3.3 V rails, which only pass over the cell (no device on them); ports
* all the same, as in the LEF and the Verilog, so that every view has the same pins.
.SUBCKT aeio_dfft_x1 D CLK Q vdd vss iovdd iovss
MNC clkb CLK vss vss sg13_lv_nmos W=0.8u L=0.13u ng=1 m=1
MPC clkb CLK vdd vdd sg13_lv_pmos W=1.2u L=0.13u ng=1 m=1
* local clock inverter above; group "CLK high": ph/nh shared by fb_L and mux_L, pfh/nfh for fwd_H
MPH ph clkb vdd vdd sg13_lv_pmos W=0.8u L=0.13u ng=1 m=1
MNH nh CLK vss vss sg13_lv_nmos W=0.6u L=0.13u ng=1 m=1
MPFWH pfh clkb vdd vdd sg13_lv_pmos W=0.8u L=0.13u ng=1 m=1
MNFWH nfh CLK vss vss sg13_lv_nmos W=0.6u L=0.13u ng=1 m=1
* group "CLK low": pl/nl shared by fb_H and mux_H, pfl/nfl for fwd_L
MPL pl CLK vdd vdd sg13_lv_pmos W=0.8u L=0.13u ng=1 m=1
MNL nl clkb vss vss sg13_lv_nmos W=0.6u L=0.13u ng=1 m=1
MPFWL pfl CLK vdd vdd sg13_lv_pmos W=0.8u L=0.13u ng=1 m=1
MNFWL nfl clkb vss vss sg13_lv_nmos W=0.6u L=0.13u ng=1 m=1
* latch L: fwd_L, its inverter, fb_L
MPDL xl D pfl vdd sg13_lv_pmos W=0.8u L=0.13u ng=1 m=1
MNDL xl D nfl vss sg13_lv_nmos W=0.6u L=0.13u ng=1 m=1
MPIL xlb xl vdd vdd sg13_lv_pmos W=0.8u L=0.13u ng=1 m=1
MNIL xlb xl vss vss sg13_lv_nmos W=0.6u L=0.13u ng=1 m=1
MPFL xl xlb ph vdd sg13_lv_pmos W=0.8u L=0.13u ng=1 m=1
MNFL xl xlb nh vss sg13_lv_nmos W=0.6u L=0.13u ng=1 m=1
* latch H: fwd_H, its inverter, fb_H
MPDH xh D pfh vdd sg13_lv_pmos W=0.8u L=0.13u ng=1 m=1
MNDH xh D nfh vss sg13_lv_nmos W=0.6u L=0.13u ng=1 m=1
MPIH xhb xh vdd vdd sg13_lv_pmos W=0.8u L=0.13u ng=1 m=1
MNIH xhb xh vss vss sg13_lv_nmos W=0.6u L=0.13u ng=1 m=1
MPFH xh xhb pl vdd sg13_lv_pmos W=0.8u L=0.13u ng=1 m=1
MNFH xh xhb nl vss sg13_lv_nmos W=0.6u L=0.13u ng=1 m=1
* MUX: mux_L, mux_H wired at y
MPML y xl ph vdd sg13_lv_pmos W=0.8u L=0.13u ng=1 m=1
MNML y xl nh vss sg13_lv_nmos W=0.6u L=0.13u ng=1 m=1
MPMH y xh pl vdd sg13_lv_pmos W=0.8u L=0.13u ng=1 m=1
MNMH y xh nl vss sg13_lv_nmos W=0.6u L=0.13u ng=1 m=1
* output buffer: y -> yb -> Q (load: 14 x sg13g2_inv_1 on the bench)
MNB yb y vss vss sg13_lv_nmos W=0.8u L=0.13u ng=1 m=1
MPB yb y vdd vdd sg13_lv_pmos W=1.2u L=0.13u ng=1 m=1
MNQ Q yb vss vss sg13_lv_nmos W=2.0u L=0.13u ng=2 m=1
MPQ Q yb vdd vdd sg13_lv_pmos W=3.0u L=0.13u ng=2 m=1
.ENDS aeio_dfft_x1
