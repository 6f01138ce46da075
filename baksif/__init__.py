"""baksif: third-order complex channel filter in class AB switched currents (IHP SG13G2).

synth: coefficients; measure: the benches' record reading and figures; budget: the error
budget made before sizing; model: the sampled-data model.
"""
