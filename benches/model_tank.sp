* haltank model, one pair of bank capacitances a run

* tools/model.py sets every parameter by alterparam and runs from a start at the
* model's amplitude with the inductor's current at zero.
.param c_fixed=0.45p c_coarse=0.18p c_fine=0.06p i_max=0.8m v_k=0.1 kick=0.3
.model tank haltank_model
ntank tp tn tank c_fixed={c_fixed} c_coarse={c_coarse} c_fine={c_fine} i_max={i_max} v_k={v_k}
rground tn 0 1g
.ic v(tp)={kick} v(tn)=0
.save v(tp) v(tn)
