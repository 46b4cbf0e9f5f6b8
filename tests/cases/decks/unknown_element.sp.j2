{% extends "rc.sp.j2" %}
{% block extra %}
xload out 0 nocell
{% endblock %}
