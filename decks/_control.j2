set num_threads=1
option {% for key, value in iterations.items() %}{{ key }}={{ value }} {% endfor %}

