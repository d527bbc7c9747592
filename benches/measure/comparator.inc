* comparator decision time, the worst of three decisions

* start every measure from a value no figure can take
let missing = 1e30

* time the decisions in cycles 1 (+), 2 (-) and 3 (+), at half the supply
let clock1 = missing
let outp1 = missing
let clock2 = missing
let outn2 = missing
let clock3 = missing
let outp3 = missing
meas tran clock1 when v(clk)=$&threshold rise=1 td=7n
meas tran outp1 when v(outp)=$&threshold rise=1 td=7n
meas tran clock2 when v(clk)=$&threshold rise=1 td=13.25n
meas tran outn2 when v(outn)=$&threshold rise=1 td=13.25n
meas tran clock3 when v(clk)=$&threshold rise=1 td=19.5n
meas tran outp3 when v(outp)=$&threshold rise=1 td=19.5n
let edges = vector(6)
let edges[0] = clock1
let edges[1] = outp1
let edges[2] = clock2
let edges[3] = outn2
let edges[4] = clock3
let edges[5] = outp3
if vecmax(edges) eq missing
  echo "Error: a clock or decision edge is missing"
  quit 1
end

* keep the slowest
let delays = vector(3)
let delays[0] = outp1 - clock1
let delays[1] = outn2 - clock2
let delays[2] = outp3 - clock3
let decision_ns = 1e9 * vecmax(delays)
echo "decision_ns = $&decision_ns"
