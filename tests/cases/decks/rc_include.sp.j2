{% extends "rc.sp.j2" %}
{% block extra %}
.include {{ part }}
{% endblock %}
