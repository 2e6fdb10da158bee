* bisection on vtune for the ripple-band edge at edge_target_hz
set low = 0
let top = vtune_max
set high = "$&top"
set raised = 0
set lowered = 0
repeat 13
  let step_vtune = ($low + $high) / 2
  set step_vtune = "$&step_vtune"
  alter @vtune[dc] = $step_vtune
  op
* watch
  ac lin 1 1 1
  let dc_db = db(v(voutp) - v(voutn))
  set dc_db = "$&dc_db"
  ac dec 200 10k 200k
  let gain_db = db(v(voutp) - v(voutn))
  let floor = $dc_db - 0.5
* edge
  if edge_hz gt edge_target_hz
    set high = $step_vtune
    set lowered = 1
  else
    set low = $step_vtune
    set raised = 1
  end
end

* where every step stayed on one side, the edge is out of reach and the nearer end of the range is taken
let tuned_vtune = ($low + $high) / 2
if $lowered = 0
  let tuned_vtune = vtune_max
end
if $raised = 0
  let tuned_vtune = 0
end
set tuned_vtune = "$&tuned_vtune"
alter @vtune[dc] = $tuned_vtune
op
* watch
