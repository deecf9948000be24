{#- Noise sources that step once per phase #}

{% macro source(name, plus, minus, sigma, step_ns, delay_ns) -%}
* {{ name }}: a new Gaussian value every {{ step_ns }} ns from {{ delay_ns }} ns, held in between.
* trrandom is used because it repeats under the run's seed, which trnoise does not.
V{{ name }}_unit {{ name }}_unit 0 dc 0 trrandom(2 {{ step_ns }}n {{ delay_ns }}n 1 0)
B{{ name }} {{ plus }} {{ minus }} V = ({{ sigma }}) * V({{ name }}_unit)
{%- endmacro %}

{% macro ktc(capacitor) -%}
sqrt(1.380649e-23 * (temper + 273.15) / {{ capacitor }})
{%- endmacro %}
