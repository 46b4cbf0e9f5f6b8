* included by the good section
