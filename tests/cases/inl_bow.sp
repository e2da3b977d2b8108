* inl_bow: the INL fit on y = offset + slope x + bow x (1 - x), at the bench's six levels
* The test replaces $ROOT, $OFFSET, $SLOPE and $BOW; the fit runs twice in a repeat loop,
* as in the inl bench, and must give the same figure both times.
V1 1 0 1
R1 1 0 1k
.control
op
let x = vector(6)
let x[0] = 0.6
let x[1] = 0.02
let x[2] = 1.0
let x[3] = 0.2
let x[4] = 0.8
let x[5] = 0.4
let y = $OFFSET + $SLOPE*x + $BOW*x*(1 - x)
let r = 0
repeat 2
  source $ROOT/benches/lib/inl_fit.ctl
  echo "inl_pct_$&r = $&inl_pct"
  let r = r + 1
end
.endc
.end
