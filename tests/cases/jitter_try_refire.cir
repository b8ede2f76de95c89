* ==============================================================================
* jitter_try_refire -- a try after a code that rests fired still measures
* ==============================================================================
* ---- circuit -----------------------------------------------------------------
* isum = 0.6 V - 1 kohm x the sink; dout switches high where isum falls
* under 0.6 V - (code - 8) mV: code 7 rests fired, code 11 trips at a
* 3 uA sink, 0.15 of the 20 uA I_pe. The fired try makes an op plot and
* no sweep, so the next try's op plot is named one higher (op1, op2):
* a plot check that took that for the old plot reported a failed op
* ---- expected ----------------------------------------------------------------
* expect: gap1_pe = 0
* expect: gap2_pe = 0.15 +- 0.003
* expect: ok2     = 1
* ---- netlist -----------------------------------------------------------------
.param code=7
.csparam vddc = 1.2
Vref    ref 0 0.6
Rs      ref x1.isum 1k
Itr     x1.isum ntr dc 0
Vtr     ntr 0 0
Bd      x1.dout 0 V = max(0, min(1.2, ((0.6 - (code - 8)*1e-3) - V(x1.isum))*1e5 + 0.0012))
* ---- run ---------------------------------------------------------------------
.control
set num_threads=1
set jt_go = 1
set jt_ok = 0
set jt_ipes = "20e-6"
set jt_try = 1
set jt_codes = "7"
.endc
* measurement under test, twice
.include ../../benches/lib/jitter_try.inc
.control
set jt_gap1s = "$jt_gaps"
set jt_try = 2
set jt_codes = "11"
.endc
.include ../../benches/lib/jitter_try.inc
* figures of the test only
.control
if $jt_go = 1
  let gap1_pe = $jt_gap1s
  let gap2_pe = $jt_gaps
  let ok2 = $jt_ok
  echo "gap1_pe = $&gap1_pe"
  echo "gap2_pe = $&gap2_pe"
  echo "ok2 = $&ok2"
end
echo "@case-end"
.endc
.end
