* quadrature lc vco, two coupled qvco_core cells

.subckt qvco vdd vss li_p li_n lq_p lq_n vctrl band0 band1 band2 vbn vbp

* core i, shifters fed from q
xi vdd vss li_p li_n lq_p lq_n vctrl band0 band1 band2 vbn vbp qvco_core

* core q, shifters fed from inverted i
* this sign and the shifter lag leave q lagging i by 90 deg
xq vdd vss lq_p lq_n li_n li_p vctrl band0 band1 band2 vbn vbp qvco_core

.ends qvco
