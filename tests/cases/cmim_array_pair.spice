.subckt cmim_small TOP0 TOP1 BOT
XC0 TOP0 BOT cap_cmim w=2u l=3u
XC1 TOP1 BOT cap_cmim w=2u l=3u
XC2 TOP1 BOT cap_cmim w=2u l=3u
XC3 TOP0 BOT cap_cmim w=2u l=3u
.ends
