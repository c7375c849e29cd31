* extcost: one DDCC cell (LDCF paper, Section II-A, Fig. 3) for design review R8.
* A template: benches/extcost/run.tcl fills in @PDK_ROOT@, @PAIR_N@, @PAIR_P@, the two pair
* instances @XN@, @XP@ (wired by port name, since the schematic and the extracted netlist may
* list different ports), the step @TSTEP@, the stop time @TSTOP@ and the edges of the
* measuring windows @W80@ and @W90@ (80% and 90% of it), and writes the deck it runs under
* build/extcost/. The bench ground node 0 is the cell's DC_in; a VSS (p-substrate) port, where
* a netlist has one, goes to 0 too.
*
*   RFP -RS- rfp -||C_c- X      xpair_n_rect: XA=X XB=Y S=B=DC_in(0) ISO=DC_out
*   RFN -RS- rfn -||C_c- Y      xpair_p_rect: XA=X XB=Y S=DC_out B=DC_in(0)  (LDCF body)
*   R_L = 10 kOhm and C_S = 5 pF from DC_out to DC_in (R_L C_S = 50 ns).
*
* Source: differential sine at 953 MHz, AMP peak on each side (2*AMP differential), 25 Ohm in
* each leg (50 Ohm differential). The transient is 400 ns unless run.tcl is told otherwise,
* with a fixed maximum step of one period over N (N = 40 unless told: 26.23 ps);
* only v(dc_out) is saved. V_DC is the time average of v(dc_out) - v(0) over the last 10% of
* the transient (360-400 ns at 400 ns); vdc_prev, over the 10% before, shows how far it settled.

* The PSP models come from the kit's .spiceinit, which run.tcl copies beside the deck.
.control
set num_threads=1
.endc

.lib @PDK_ROOT@/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.include @PAIR_N@
.include @PAIR_P@

.param f0=953e6 amp=0.6 rs=25 cc=2p rl=10k cs=5p

VP  sp  0 sin(0 {amp}  {f0})
VN  sn  0 sin(0 {-amp} {f0})
RSP sp  rfp {rs}
RSN sn  rfn {rs}
CCP rfp x {cc}
CCN rfn y {cc}
@XN@
@XP@
RL  dc_out 0 {rl}
CS  dc_out 0 {cs}

.save v(dc_out)

.control
tran @TSTEP@ @TSTOP@ 0 @TSTEP@
meas tran vdc avg v(dc_out) from=@W90@ to=@TSTOP@
meas tran vdc_prev avg v(dc_out) from=@W80@ to=@W90@
rusage all
quit
.endc
.end
