* inl_fit: inl_res_pct = residuals of the least-squares line through (x, y) over min(1.5 V, fitted swing), in %; inl_pct = the largest
.control
* a garbled input leaves inl_pct and inl_res_pct unset, so that no figure is printed
unlet inl_pct
unlet inl_res_pct
if length(x) > 2
  if length(y) = length(x)
    let xm = mean(x)
    let ym = mean(y)
    let b = mean((x-xm)*(y-ym))/mean((x-xm)*(x-xm))
    let a = ym - b*xm
    let res = y - (a + b*x)
    let span = b
    if span > 1.5
      let span = 1.5
    end
    if span > 0
      let inl_res_pct = res/span*100
      let inl_pct = vecmax(abs(inl_res_pct))
    else
      echo "inl_fit: error: fitted swing $&span V, not positive"
    end
  else
    echo "inl_fit: error: y is missing or its length differs from that of x"
  end
else
  echo "inl_fit: error: fewer than three levels in x"
end
.endc
