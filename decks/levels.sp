* OUTPUT LEVELS
* Each output's voltage once the step has settled.
{% for o in outputs -%}
meas tran {{ o.name }} find v({{ o.node }}) at={{ at_end }}
{% endfor %}
