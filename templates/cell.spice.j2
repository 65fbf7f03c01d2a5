* {{ cell }} from {{ source }} by the Jinja2 fallback; edit the JSON, not this file
.subckt {{ cell }} {{ ports | join(" ") }}
{% for device in devices -%}
{% if device.about %}* {{ device.about }}
{% endif -%}
{% if device.kind == "mos" -%}
{% for index in range(device.fingers) -%}
X{{ device.name }}_{{ index }} {{ device.d }} {{ device.g }} {{ device.s }} {{ device.b }} {{ prefix }}{{ device.type }} w={{ device.w | number }} l={{ device.l | number }} nf=1 ad={{ device.shape.ad | number }} as={{ device.shape.as | number }} pd={{ device.shape.pd | number }} ps={{ device.shape.ps | number }} nrd={{ device.shape.nrd | number }} nrs={{ device.shape.nrs | number }} sa=0 sb=0 sd=0 mult=1 m=1
{% endfor -%}
{% elif device.kind == "cap" -%}
X{{ device.name }} {{ device.top }} {{ device.bottom }} {{ prefix }}{{ device.type }} w={{ device.w | number }} l={{ device.l | number }} mf=1
{% elif device.kind == "diode" -%}
X{{ device.name }} {{ device.anode }} {{ device.cathode }} {{ prefix }}{{ device.model }} area={{ device.area | number }} perim={{ device.perim | number }}
{% else -%}
X{{ device.name }} {{ device.r0 }} {{ device.r1 }} {{ device.b }} {{ prefix }}{{ device.type }} l={{ device.l | number }} mult=1 m=1
{% endif -%}
{% endfor -%}
.ends {{ cell }}
