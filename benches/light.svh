// 1010 light from time 0, a 1 first, linear edges of EDGE_NS from each bit boundary
function automatic real light(real t_ns, real average, real swing);
  int  index;
  real into, now, last;
  index = int'($floor(t_ns / UI_NS));
  into = t_ns - index * UI_NS;
  now = index % 2 == 0 ? average + swing / 2 : average - swing / 2;
  last = 2 * average - now;
  if (index > 0 && into < EDGE_NS) return last + (now - last) * into / EDGE_NS;
  return now;
endfunction
