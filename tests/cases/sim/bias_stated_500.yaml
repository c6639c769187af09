# stated tail current for the dcbias fixtures (tests/cases/sim/dcbias_*.json)
tail_current_ua: 500
