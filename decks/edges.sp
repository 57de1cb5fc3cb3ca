* APPLIED EDGES
* The 50% time of every driven edge is read back and compared with the request, so a
* stimulus that ngspice bent or ignored never passes as a result.
{% for e in edges -%}
meas tran {{ e.name }} when v({{ e.node }})={{ e.volts }} cross={{ e.count }}
{% endfor %}
