* nuvtro device sweep of {model} w={w_um} l={l_um}
.lib {models_lib} tt
{options}

X1 d g s b {model} w={w_units}u l={l_units}u

* Each source holds a folded bias, so a PFET's sources are reversed.
vd {drain_nodes} 0
vg {gate_nodes} 0
vs {source_nodes} 0
vb {body_nodes} 0

.control
set filetype=binary
set appendwrite

* CHANNEL SWEEP
save v(d) v(g) v(b) i(vd) i(vs) i(vb) {device}[vgs] {device}[vds] {device}[vbs] {device}[qg] {device}[qd] {device}[qs] {device}[qb] {device}[cgso] {device}[cgdo] {device}[cgbo]
foreach vbs {vbs_values}
  alter vb = $vbs
  dc vd {vds_sweep} vg {vgs_on_sweep}
  write {channel_raw}
  dc vd {vds_sweep} vg {vgs_off_sweep}
  write {channel_raw}
end

* JUNCTIONS
alter vd = 0
alter vg = 0
alter vs = 0
save v(b) {device}[capbd] {device}[capbs]
dc vb {junction_sweep}
write {junction_raw}

* OVERLAP
alter vb = 0
save v(g) {device}[cgso] {device}[cgdo] {device}[cgbo]
dc vg {overlap_sweep}
write {overlap_raw}
.endc
.end
