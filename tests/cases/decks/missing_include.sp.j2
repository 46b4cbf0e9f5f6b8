{% extends "rc.sp.j2" %}
{% block extra %}
.include missing.spice
{% endblock %}
