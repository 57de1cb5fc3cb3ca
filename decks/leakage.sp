* SUPPLY CURRENT AT REST
{% for s in supplies -%}
meas tran {{ s.name }} avg i({{ s.source }}) from={{ from }} to={{ to }}
{% endfor %}
meas tran qend find v({{ q }}) at={{ to }}
