lna_core mirror ratio
.include spice/lna_core.spice

vsupply supply 0 {vdd}
vmeter supply drain 0
vcascode vcas 0 {1.3 + 0}
iref supply ibias 150u
rsource gin 0 50
xcore gin drain rfout 0 supply 0 0 ibias vcas 0 0 lna_core

.control
op
let mirror_ratio = i(vmeter) / 150e-6
echo "mirror_ratio = $&mirror_ratio"
.endc
.end
