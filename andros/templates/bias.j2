{% macro params(roles) -%}
{% for role in roles -%}
.param ib_n_{{ role.name }} = {{ role.select("ib_n", "%.6e") }}
.param ib_p_{{ role.name }} = {{ role.select("ib_p", "%.6e") }}
.param v_r_{{ role.name }} = {{ role.select("vr", "%.5f") }}
{% endfor -%}
{%- endmacro %}
{% macro masters(gyrators, prefix) -%}
{% for g in gyrators -%}
ibn{{ prefix }}{{ g.suffix }} vddf {{ prefix }}nb{{ g.suffix }} {ib_n_{{ g.role }}}
xbn{{ prefix }}{{ g.suffix }} {{ prefix }}nb{{ g.suffix }} {{ prefix }}nb{{ g.suffix }} 0 0 sky130_fd_pr__{{ g.tail.model }} W={{ "%.3f"|format(g.tail.w) }} L={{ "%.3f"|format(g.tail.l) }} m=1
ibp{{ prefix }}{{ g.suffix }} {{ prefix }}pb{{ g.suffix }} 0 {ib_p_{{ g.role }}}
xbp{{ prefix }}{{ g.suffix }} {{ prefix }}pb{{ g.suffix }} {{ prefix }}pb{{ g.suffix }} vddf vddf sky130_fd_pr__{{ g.load.model }} W={{ "%.3f"|format(g.load.w) }} L={{ "%.3f"|format(g.load.l) }} m=1
vr{{ prefix }}{{ g.suffix }} {{ prefix }}vr{{ g.suffix }} 0 {v_r_{{ g.role }}}
{% endfor -%}
{%- endmacro %}
{% macro pins(gyrators, prefix) -%}
{% for g in gyrators %} {{ prefix }}nb{{ g.suffix }} {{ prefix }}pb{{ g.suffix }} {{ prefix }}vr{{ g.suffix }}{% endfor -%}
{%- endmacro %}
