* ---------------------------------------------------------------
* transfer.spice  ideal transfer phase that reads the kept charge
* ---------------------------------------------------------------
* Included after xdut by the benches that read the kept charge. Ideal
* switches and an ideal integrator on each side move the charge frozen on
* the next stage's sampling-node plate onto a feedback capacitor, the
* next stage's own kit capacitor, so that the reading has a gain of one
* at every corner. They are the only ideal parts of the bench load,
* allowed because they act while p1d holds the next stage off the SHA,
* and they are open whenever p1n or p1d is high. vcm is taken from the
* source side of rvcm, so that none of the charge moved here reaches the
* vcm pin. Placed after xdut, the feedback capacitors' mismatch draws
* leave every draw of the SHA as it is.
*
* Control edges take 0.5 ns and start at these times, in ns after the
* start of the clock's fall (clock_high + 0.5n into every period):
*   reset      opens at 4.0, closes at the next clock rise
*   transfer   4.5 to 12.0, top plate to the virtual ground, bottom to vcm
*   handback   12.5 to 0.5 before the next clock rise, top plate to vcm,
*              bottom to the kept level
* The kept level is read where transfer starts to fall. The top plate is
* held on vcm while the bottom is driven, because a floating top plate
* follows the bottom and the capacitor comes back empty. The last edges
* lie on the clock's own edges, where the time steps are short anyway.
* At DC every switch but the reset is open.

* ---------------------------------------------------------------- controls
vreset    reset     0  pulse(1 0 {clock_high + 4.5n}  0.5n 0.5n {clock_period - clock_high - 5.0n}  {clock_period})
vtransfer transfer  0  pulse(0 1 {clock_high + 5.0n}  0.5n 0.5n 7.0n                                {clock_period})
vhandback handback  0  pulse(0 1 {clock_high + 13.0n} 0.5n 0.5n {clock_period - clock_high - 14.0n} {clock_period})
.model transfer_switch sw vt=0.5 vh=0.1 ron=100 roff=1e15

* ---------------------------------------------------------------- positive side
xcfp      virtualp  readp     cap_cmim  w=36.46u  l=36.46u
eintp     readp     vcmsrc    vcmsrc    virtualp  1e6
sresetp   virtualp  readp     reset     0  transfer_switch
stopp     topp      virtualp  transfer  0  transfer_switch
sbotp     botp      vcmsrc    transfer  0  transfer_switch
sbacktp   topp      vcmsrc    handback  0  transfer_switch
sbackbp   botp      readp     handback  0  transfer_switch

* ---------------------------------------------------------------- negative side
xcfn      virtualn  readn     cap_cmim  w=36.46u  l=36.46u
eintn     readn     vcmsrc    vcmsrc    virtualn  1e6
sresetn   virtualn  readn     reset     0  transfer_switch
stopn     topn      virtualn  transfer  0  transfer_switch
sbotn     botn      vcmsrc    transfer  0  transfer_switch
sbacktn   topn      vcmsrc    handback  0  transfer_switch
sbackbn   botn      readn     handback  0  transfer_switch
