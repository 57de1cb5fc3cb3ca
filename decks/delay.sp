* OUTPUT EDGES
{% for o in outputs -%}
meas tran {{ o.name }}_t50 when v({{ o.node }})={{ o.mid }} {{ o.sense }}=1 td={{ o.after }}
meas tran {{ o.name }}_t20 when v({{ o.node }})={{ o.low }} {{ o.sense }}=1 td={{ o.after }}
meas tran {{ o.name }}_t80 when v({{ o.node }})={{ o.high }} {{ o.sense }}=1 td={{ o.after }}
{% endfor %}
