{{ models }}
.include {{ copy }}
.temp {{ temperature | num }}

* supplies
{% for port, level in supplies -%}
v{{ port }} {{ port }} 0 {{ level | num }}
{% endfor %}
* cell
xcell {{ ports | join(" ") }} {{ cell }}
