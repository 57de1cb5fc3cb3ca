* garace {{ cell }} at {{ corner }} on the {{ netlist_kind }} netlist
.lib "{{ models }}" {{ section }}
.include "{{ netlist }}"
.temp {{ temperature }}

* SUPPLIES
{% for s in supplies -%}
vsupply_{{ s.name|lower }} {{ s.name }} 0 {{ s.volts }}
{% endfor %}
* INPUTS
* Each search step rewrites these PWL sources with alter.
{% for p in inputs -%}
vpin_{{ p|lower }} {{ p }} 0 pwl(0 0 1 0)
{% endfor %}
* GRID
* Zero-volt pulses on nodes of their own; each step places their breakpoints with alter.
{% for k in grid -%}
vgrid_{{ k }} garace_grid_{{ k }} 0 pulse(0 0 1 1e-12 1e-12 1e-12 3e-12 1)
{% endfor %}
* LOADS
{% for o in outputs -%}
cload_{{ o|lower }} {{ o }} 0 1e-15
{% endfor %}
xdut {{ ports|join(" ") }} {{ cell }}
.end
