delete all
stop after {{ p.steps }}
tran {{ p.tmax | n }} {{ p.tstop | n }} 0 {{ p.tmax | n }}
