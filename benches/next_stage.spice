* ---------------------------------------------------------------
* next_stage.spice  bottom-plate next stage, 2 pF each side
* ---------------------------------------------------------------
* The next stage samples as a pipelined ADC's first stage does. Its
* sampling-node plate (top) is released from vcm when p1n falls, which
* freezes the charge, and its input plate (bottom) is released from the
* output two gate delays later by p1d. Only the charge frozen at p1n is
* kept. The transfer phase of benches/transfer.spice reads it once p1d
* has opened and drives each input plate back to the kept level before
* the next hold. The decks that do not read the kept charge (offset,
* clock, start-up and the small-signal decks) leave out the transfer
* phase, so their plates float from the p1d edge to the next hold.

* ---------------------------------------------------------------- input switches, p1d
* Their resistance, in series with the short's, sets how closely the
* kept charge follows the settling output at the end of hold.
xinnp    outp    p1d     botp    0      sg13_hv_nmos  w=32u  l=0.45u ng=8   ; kept charge within 0.017 % FS of settled at ss_3v0_85
xinpp    outp    p1db    botp    avdd   sg13_hv_pmos  w=72u  l=0.40u ng=16  ; ratio 2.25, as S1
xinnn    outn    p1d     botn    0      sg13_hv_nmos  w=32u  l=0.45u ng=8
xinpn    outn    p1db    botn    avdd   sg13_hv_pmos  w=72u  l=0.40u ng=16

* ---------------------------------------------------------------- sampling-node switches, p1n
* The short between the two sampling nodes carries the differential
* charge, so its resistance sets the next stage's series time constant
* in hold (3.1 ns at ss_3v0_85 with the vcm switches alone). The vcm
* switches only hold the common mode.
xsdn     topp    p1n     topn    0      sg13_hv_nmos  w=32u  l=0.45u ng=8   ; 2.3 ns hold settling tau at ss_3v0_85
xsdp     topp    p1nb    topn    avdd   sg13_hv_pmos  w=72u  l=0.40u ng=16  ; ratio 2.25, as S1
xsmnp    topp    p1n     vcm     0      sg13_hv_nmos  w=8u   l=0.45u ng=2   ; at 1.5 V both halves conduct
xsmpp    topp    p1nb    vcm     avdd   sg13_hv_pmos  w=18u  l=0.40u ng=4
xsmnn    topn    p1n     vcm     0      sg13_hv_nmos  w=8u   l=0.45u ng=2
xsmpn    topn    p1nb    vcm     avdd   sg13_hv_pmos  w=18u  l=0.40u ng=4

* ---------------------------------------------------------------- capacitors
xclp     topp    botp    cap_cmim  w=36.46u  l=36.46u
xcln     topn    botn    cap_cmim  w=36.46u  l=36.46u

* The plates float while their switches are open. These noiseless ties
* only give them a DC level for the operating point.
rkeeptp  topp    vcm     1g  noisy=0
rkeeptn  topn    vcm     1g  noisy=0
rkeepbp  botp    vcm     1g  noisy=0
rkeepbn  botn    vcm     1g  noisy=0
