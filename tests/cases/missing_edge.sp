* missing edge: a READ pulse in frames 1, 2 and 4 of 10 us each, none in frame 3; the
* loop reads OUT at each READ with fresh names and a window of one frame, as the
* channel's frame loops do, so that frame 3 fails rather than finding frame 4's edge
VREAD read 0 pwl(0 0 12u 0 12.1u 1 13u 1 13.1u 0 22u 0 22.1u 1 23u 1 23.1u 0
+ 42u 0 42.1u 1 43u 1 43.1u 0)
VOUT out 0 pwl(0 0 50u 5)
R1 read 0 1k
R2 out 0 1k
.control
set num_threads=1
tran 100n 50u
let k = 1
repeat 4
  let td = k*10u
  let tend = td + 10u
  meas tran tread_$&k when v(read)=0.5 rise=1 td=$&td to=$&tend
  meas tran vread_$&k find v(out) at=tread_$&k
  let read_v_$&k = vread_$&k
  print read_v_$&k
  let k = k + 1
end
.endc
.end
