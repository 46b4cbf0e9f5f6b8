{% if mode == "clock_to_output" %}
meas tran cell_rise trig v({{ clock }}) val={{ clock_threshold | n }} rise=1 td={{ p.t_rise | n }} targ v({{ output }}) val={{ output_rise_threshold | n }} rise=1 td={{ p.t_rise | n }}
meas tran rise_transition trig v({{ output }}) val={{ slew_rise_lower | n }} rise=1 td={{ p.t_rise | n }} targ v({{ output }}) val={{ slew_rise_upper | n }} rise=1 td={{ p.t_rise | n }}
meas tran rise_reference trig v({{ clock }}) val={{ clock_threshold | n }} rise=1 td={{ p.t_rise | n }} targ v({{ output }}) val={{ capture_rise | n }} rise=1 td={{ p.t_rise | n }}
meas tran cell_fall trig v({{ clock }}) val={{ clock_threshold | n }} rise=1 td={{ p.t_fall | n }} targ v({{ output }}) val={{ output_fall_threshold | n }} fall=1 td={{ p.t_fall | n }}
meas tran fall_transition trig v({{ output }}) val={{ slew_fall_upper | n }} fall=1 td={{ p.t_fall | n }} targ v({{ output }}) val={{ slew_fall_lower | n }} fall=1 td={{ p.t_fall | n }}
meas tran fall_reference trig v({{ clock }}) val={{ clock_threshold | n }} rise=1 td={{ p.t_fall | n }} targ v({{ output }}) val={{ capture_fall | n }} fall=1 td={{ p.t_fall | n }}
meas tran settle_first find v({{ output }}) at={{ p.t_fall | n }}
meas tran settle_last find v({{ output }}) at={{ p.t_last | n }}
{% else %}
meas tran before find v({{ output }}) at={{ p.t_edge | n }}
meas tran at_deadline find v({{ output }}) at={{ p.t_deadline | n }}
meas tran low_after min v({{ output }}) from={{ p.t_deadline | n }} to={{ p.t_last | n }}
meas tran high_after max v({{ output }}) from={{ p.t_deadline | n }} to={{ p.t_last | n }}
{% endif %}
