* ---------------------------------------------------------------
* clkgen.spice  non-overlapping two-phase clock generator
* ---------------------------------------------------------------

* ---------------------------------------------------------------
* cells
* ---------------------------------------------------------------

.subckt clkgen_inv in out vdd vss wn=1u wp=2.5u ng=1 nlength=0.45u plength=0.40u
xn  out in vss vss  sg13_hv_nmos w={wn} l={nlength} ng={ng}  $ size set per instance
xp  out in vdd vdd  sg13_hv_pmos w={wp} l={plength} ng={ng}  $ size set per instance
.ends clkgen_inv

* Both gates are tied on, so the cell is a resistive path whose delay
* can be matched to an inverter by its width.
.subckt clkgen_pass in out vdd vss wn=1u wp=2.5u ng=1
xn  in vdd out vss  sg13_hv_nmos w={wn} l=0.45u ng={ng}  $ width set per instance
xp  in vss out vdd  sg13_hv_pmos w={wp} l=0.40u ng={ng}  $ width set per instance
.ends clkgen_pass

* The feedback input sits on the pmos next to the output, which is the
* faster of the two series devices for the edge that ends the non-overlap gap.
.subckt clkgen_nor2 clock feedback out vdd vss wn=1u wp=5u ng=1
xp1 mid clock    vdd vdd  sg13_hv_pmos w={wp} l=0.40u ng={ng}  $ width set per instance
xp2 out feedback mid vdd  sg13_hv_pmos w={wp} l=0.40u ng={ng}  $ width set per instance
xn1 out clock    vss vss  sg13_hv_nmos w={wn} l=0.45u ng={ng}  $ width set per instance
xn2 out feedback vss vss  sg13_hv_nmos w={wn} l=0.45u ng={ng}  $ width set per instance
.ends clkgen_nor2

* ---------------------------------------------------------------
* clock generator
* ---------------------------------------------------------------

.subckt clkgen clk p1 p1b p2 p2b p2e p2eb p1n p1nb p1d p1db avdd avss

* input buffer
xinb      clk ckb avdd avss          clkgen_inv   wn=1u     wp=2.5u   ng=1                        $ light load on the 50 ohm source
xin       ckb ck avdd avss           clkgen_inv   wn=1u     wp=2.5u   ng=1                        $ drives one NOR input

* non-overlap loops
* Each NOR takes its feedback from the output pin of the other phase, so
* a phase starts only after the late edge has crossed at the switch gates.
* Both taps of a phase come from the same chain, three stages apart.
xnors     ck p1 s0 avdd avss         clkgen_nor2  wn=1u     wp=5u     ng=1                        $ series pmos doubled
xs1       s0 s1 avdd avss            clkgen_inv   wn=0.6u   wp=1.5u   ng=1  nlength=0.6u plength=0.55u $ long channel sets the stage delay
xs2       s1 s2 avdd avss            clkgen_inv   wn=0.6u   wp=1.5u   ng=1  nlength=0.6u plength=0.55u $ long channel sets the stage delay
xs3       s2 s3 avdd avss            clkgen_inv   wn=0.6u   wp=1.5u   ng=1  nlength=0.6u plength=0.55u $ long channel sets the stage delay
xs4       s3 s4 avdd avss            clkgen_inv   wn=0.6u   wp=1.5u   ng=1  nlength=0.6u plength=0.55u $ long channel sets the stage delay
xs5       s4 s5 avdd avss            clkgen_inv   wn=1u     wp=2.5u   ng=1  nlength=0.6u plength=0.55u $ wider, drives the late output pair

xnorh     ckb p2 h0 avdd avss        clkgen_nor2  wn=1u     wp=5u     ng=1                        $ series pmos doubled
xh1       h0 h1 avdd avss            clkgen_inv   wn=0.6u   wp=1.5u   ng=1  nlength=0.6u plength=0.55u $ long channel sets the stage delay
xh2       h1 h2 avdd avss            clkgen_inv   wn=0.6u   wp=1.5u   ng=1  nlength=0.6u plength=0.55u $ long channel sets the stage delay
xh3       h2 h3 avdd avss            clkgen_inv   wn=0.6u   wp=1.5u   ng=1  nlength=0.6u plength=0.55u $ long channel sets the stage delay
xh4       h3 h4 avdd avss            clkgen_inv   wn=0.6u   wp=1.5u   ng=1  nlength=0.6u plength=0.55u $ long channel sets the stage delay
xh5       h4 h5 avdd avss            clkgen_inv   wn=2u     wp=5u     ng=1  nlength=0.6u plength=0.55u $ wider, drives the hold and next-stage input pairs

* early sampling pair
* One output is reached through three inverters, the other through the
* pass gate and two inverters, so the last two stages of each path see
* opposite edges and their pmos/nmos mismatch cancels over corners. The
* pass gate's width moves this pair by only about 4 ps per micron, so the
* p2e taper centres the skew and xp2e3's nmos and pmos set its fall and
* rise edges. The keeper pair pulls the driver inputs together.
xp2eb1    s2 p2eb_1 avdd avss        clkgen_inv   wn=0.7u   wp=1.75u  ng=1                        $ first split stage
xp2eb2    p2eb_1 p2eb_2 avdd avss    clkgen_inv   wn=3u     wp=7.5u   ng=1                        $ taper to the driver
xp2eb3    p2eb_2 p2eb avdd avss      clkgen_inv   wn=12u    wp=30u    ng=2                        $ drives about 300 fF at the pin
xp2e1     s2 p2e_1 avdd avss         clkgen_pass  wn=1.1u   wp=2.75u  ng=1                        $ fine trim of the pair skew
xp2e2     p2e_1 p2e_2 avdd avss      clkgen_inv   wn=3.3u   wp=8.25u  ng=1                        $ taper; width centres the pair skew
xp2e3     p2e_2 p2e avdd avss        clkgen_inv   wn=21.8u  wp=47.4u  ng=2                        $ drives about 370 fF; sets p2e's edges against p2eb's
xp2ebk    p2e_2 p2eb_2 avdd avss     clkgen_inv   wn=1.8u   wp=4.5u   ng=1                        $ keeper, 0.6 of the taper stage
xp2ek     p2eb_2 p2e_2 avdd avss     clkgen_inv   wn=1.8u   wp=4.5u   ng=1                        $ keeper, 0.55 of the taper stage

* sampling pair
* The sampling and hold pairs are trimmed on the extracted sha_core, whose
* clock wiring adds 150 fF to 190 fF a line. On the schematic core the
* p1 and p2 skews reach 23 ps at ss_3v0_85, so a new layout of the core
* needs these pairs trimmed again.
* The p2 pair's fall edge moves about 40 ps per volt of supply against
* its rise edge; keepers at 0.8 of the taper stage pull that to 30 ps
* over 3.0 V to 3.6 V, and xp23's nmos with the pass width centres both
* edges over the corners and the supply crossings.
xp21      s5 p2_1 avdd avss          clkgen_inv   wn=0.6u   wp=1.5u   ng=1                        $ first split stage
xp22      p2_1 p2_2 avdd avss        clkgen_inv   wn=2.8u   wp=7u     ng=1                        $ taper to the driver
xp23      p2_2 p2 avdd avss          clkgen_inv   wn=16.1u  wp=33.5u  ng=4                        $ drives about 380 fF; nmos sets p2's fall against p2b's rise
xp2b1     s5 p2b_1 avdd avss         clkgen_pass  wn=0.375u wp=0.94u  ng=1                        $ width trims the pair skew
xp2b2     p2b_1 p2b_2 avdd avss      clkgen_inv   wn=3.4u   wp=8.4u   ng=2                        $ taper to the driver
xp2b3     p2b_2 p2b avdd avss        clkgen_inv   wn=16.8u  wp=38u    ng=4                        $ drives S1's PMOS, about 420 fF
xp2k      p2b_2 p2_2 avdd avss       clkgen_inv   wn=2.2u   wp=5.6u   ng=1                        $ keeper, 0.8 of the taper stage
xp2bk     p2_2 p2b_2 avdd avss       clkgen_inv   wn=2.6u   wp=6.8u   ng=1                        $ keeper, 0.8 of the taper stage

* early hold pair
* The next-stage switch gates on p1n and p1nb charge over a voltage range
* that moves with the corner, so their share of the edge delay does too.
* Drivers well above what the load needs, with keepers at 0.5 to 0.6 of
* the taper stage, keep that part of the skew within a few picoseconds.
* The pass gate moves this pair by only about 1 ps per 0.1 um, so the p1n
* taper centres it and xp1n3's nmos balances fall against rise.
xp1nb1    h2 p1nb_1 avdd avss        clkgen_inv   wn=0.55u  wp=1.38u  ng=1                        $ first split stage
xp1nb2    p1nb_1 p1nb_2 avdd avss    clkgen_inv   wn=2.25u  wp=5.6u   ng=1                        $ taper to the driver
xp1nb3    p1nb_2 p1nb avdd avss      clkgen_inv   wn=8u     wp=21u    ng=2                        $ drives the next-stage PMOS and its line, about 160 fF
xp1n1     h2 p1n_1 avdd avss         clkgen_pass  wn=0.55u  wp=1.38u  ng=1                        $ fine trim of the pair skew
xp1n2     p1n_1 p1n_2 avdd avss      clkgen_inv   wn=1.95u  wp=4.8u   ng=1                        $ taper; width centres the pair skew
xp1n3     p1n_2 p1n avdd avss        clkgen_inv   wn=9.4u   wp=19.5u  ng=2                        $ drives the next-stage NMOS and its line, about 130 fF
xp1nbk    p1n_2 p1nb_2 avdd avss     clkgen_inv   wn=1.35u  wp=3.4u   ng=1                        $ keeper, 0.6 of the taper stage
xp1nk     p1nb_2 p1n_2 avdd avss     clkgen_inv   wn=1u     wp=2.5u   ng=1                        $ keeper, 0.5 of the taper stage

* hold pair
* The switch gates on p1 and p1b charge over ranges set by the summing
* nodes and outputs, which move the fall edge with the supply. Drivers
* and tapers one and a half times the size the load needs, with keepers
* at 0.6 of the taper stage, narrow that spread over the corners. The
* pass width and xp13's nmos centre the two edges. Keepers at 0.8 would
* narrow it further, but they bring each pair close to a latch, and the
* operating point of the whole circuit then fails to converge at some
* mismatch samples.
xp11      h5 p1_1 avdd avss          clkgen_inv   wn=0.5u   wp=1.25u  ng=1                        $ first split stage
xp12      p1_1 p1_2 avdd avss        clkgen_inv   wn=3.6u   wp=8.9u   ng=1                        $ taper to the driver
xp13      p1_2 p1 avdd avss          clkgen_inv   wn=21.8u  wp=42u    ng=4                        $ drives about 380 fF; nmos sets p1's fall against p1b's rise
xp1b1     h5 p1b_1 avdd avss         clkgen_pass  wn=0.46u  wp=1.15u  ng=1                        $ width trims the pair skew
xp1b2     p1b_1 p1b_2 avdd avss      clkgen_inv   wn=4.2u   wp=10.5u  ng=1                        $ taper to the driver
xp1b3     p1b_2 p1b avdd avss        clkgen_inv   wn=21u    wp=52.5u  ng=4                        $ drives about 480 fF at the pin
xp1k      p1b_2 p1_2 avdd avss       clkgen_inv   wn=2.25u  wp=5.4u   ng=1                        $ keeper, 0.6 of the taper stage
xp1bk     p1_2 p1b_2 avdd avss       clkgen_inv   wn=2.5u   wp=6.3u   ng=1                        $ keeper, 0.6 of the taper stage

* next-stage input pair
* Sized and trimmed as the hold pair, for the next stage's input switches.
xp1d1     h5 p1d_1 avdd avss         clkgen_inv   wn=0.5u   wp=1.25u  ng=1                        $ first split stage
xp1d2     p1d_1 p1d_2 avdd avss      clkgen_inv   wn=2.2u   wp=5.5u   ng=1                        $ taper to the driver
xp1d3     p1d_2 p1d avdd avss        clkgen_inv   wn=7.6u   wp=16.2u  ng=2                        $ drives the next-stage input NMOS and its line, about 135 fF; nmos sets p1d's fall against p1db's rise
xp1db1    h5 p1db_1 avdd avss        clkgen_pass  wn=0.49u  wp=1.22u  ng=1                        $ width trims the pair skew
xp1db2    p1db_1 p1db_2 avdd avss    clkgen_inv   wn=3u     wp=7.5u   ng=1                        $ taper to the driver
xp1db3    p1db_2 p1db avdd avss      clkgen_inv   wn=10.7u  wp=26.9u  ng=2                        $ drives the next-stage input PMOS and its line, about 220 fF
xp1dk     p1db_2 p1d_2 avdd avss     clkgen_inv   wn=1.35u  wp=3.4u   ng=1                        $ keeper, 0.6 of the taper stage
xp1dbk    p1d_2 p1db_2 avdd avss     clkgen_inv   wn=1.8u   wp=4.5u   ng=1                        $ keeper, 0.6 of the taper stage

* wire loads, estimates
* The two chains are assumed at one end of a row of output pairs along
* sha_core's clock pins, next to the early sampling pair. Metal1 is taken
* at about 0.1 fF/um and Metal2 at about 0.17 fF/um. Hops of a few
* microns inside a split path are left out.
cwck      ck      avss  2f    $ 20 um of Metal1, buffer to the sampling NOR
cwckb     ckb     avss  3f    $ 30 um of Metal1, to xin and the hold NOR
cws0      s0      avss  1f    $ 10 um of Metal1
cws1      s1      avss  1f    $ 10 um of Metal1
cws2      s2      avss  6f    $ 35 um of Metal2, on to the early sampling pair
cws3      s3      avss  1f    $ 10 um of Metal1
cws4      s4      avss  1f    $ 10 um of Metal1
cws5      s5      avss  10f   $ 60 um of Metal2, on to the sampling pair
cwh0      h0      avss  1f    $ 10 um of Metal1
cwh1      h1      avss  1f    $ 10 um of Metal1
cwh2      h2      avss  14f   $ 80 um of Metal2, on to the early hold pair
cwh3      h3      avss  1f    $ 10 um of Metal1
cwh4      h4      avss  1f    $ 10 um of Metal1
cwh5      h5      avss  20f   $ 120 um of Metal2, on to the hold and next-stage input pairs
* keeper cross lines, between the two taper stages of a pair
cwp2e_2   p2e_2   avss  3f    $ 20 um of Metal2
cwp2eb_2  p2eb_2  avss  3f    $ 20 um of Metal2
cwp2_2    p2_2    avss  5f    $ 30 um of Metal2
cwp2b_2   p2b_2   avss  5f    $ 30 um of Metal2
cwp1n_2   p1n_2   avss  3f    $ 20 um of Metal2
cwp1nb_2  p1nb_2  avss  3f    $ 20 um of Metal2
cwp1_2    p1_2    avss  5f    $ 30 um of Metal2
cwp1b_2   p1b_2   avss  5f    $ 30 um of Metal2
cwp1d_2   p1d_2   avss  3f    $ 20 um of Metal2
cwp1db_2  p1db_2  avss  3f    $ 20 um of Metal2

.ends clkgen
