* gm/ID table deck for {{ pair }}, written by also-sized lut from templates/lut.sp.j2
* Every device and L in one circuit, each instance with its own drain meter. nfets see
* VGS = v(gn), VDS = v(dn) and VSB = -v(bn); pfets see the same magnitudes through the
* mirrors egp, edp and ebp. The meters' currents add up in the chain of h sources, so
* v(o{{ instances|length }}) carries every device's drain noise current at unit gain.
.lib {{ lib }} {{ corner }}
.temp {{ temp }}
.option gmin=1e-15

vg gn 0 dc 0 ac 1
vd dn 0 dc 0
vb bn 0 dc 0
egp gp 0 gn 0 -1
edp dp 0 dn 0 -1
ebp bp 0 bn 0 -1
{% for inst in instances %}
vm{{ loop.index }} d{{ inst.pol }} d{{ loop.index }} 0
x{{ inst.name }} d{{ loop.index }} g{{ inst.pol }} 0 b{{ inst.pol }} {{ inst.subckt }} w={{ inst.w }} l={{ inst.l }} nf=1
h{{ loop.index }} o{{ loop.index }} {% if loop.first %}0{% else %}o{{ loop.index0 }}{% endif %} vm{{ loop.index }} 1
{% endfor %}

.control
set filetype=binary
* OPERATING POINT COLUMNS: one .dc over VGS and VDS at each VSB
save v(gn) v(dn) v(bn)
{% for inst in instances %}
save{% for p in op_params %} @m.x{{ inst.name }}.m{{ inst.subckt }}[{{ p }}]{% endfor %}

{% endfor %}
{% for vsb in op_vsb %}
alter vb dc = {{ -vsb }}
dc vg {{ vgs.start }} {{ vgs.stop }} {{ vgs.step }} vd {{ vds.start }} {{ vds.stop }} {{ vds.step }}
write op_{{ loop.index0 }}.raw
destroy all
{% endfor %}

* NOISE DENSITIES: one .noise of every instance at each point of the sub-grid
save all
{% for point in noise_points %}
alter vg dc = {{ point.vgs }}
alter vd dc = {{ point.vds }}
alter vb dc = {{ -point.vsb }}
noise v(o{{ instances|length }}) vg lin 2 {{ noise_f[0] }} {{ noise_f[1] }} 1
setplot {{ noise_plot }}
write noise_{{ loop.index0 }}.raw
destroy all
{% endfor %}
rusage space
echo "lut deck complete"
.endc
.end
