import _pytest.approx

# PYTEST APPROX
# pytest's approx also accepts anything within 1e-12 of the expected value, whatever rel says, so
# approx(730e-15) passed 0 and 1.7 pF alike. The figures here are in seconds, farads and square
# metres, so every comparison is relative unless a test gives its own abs.
_pytest.approx.ApproxScalar.DEFAULT_ABSOLUTE_TOLERANCE = 0.0
