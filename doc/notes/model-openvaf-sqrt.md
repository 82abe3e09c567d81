# Model: OpenVAF folds sqrt(x * x)

The first build of model/kiebal_pa.va stopped ngspice at the operating point with every node around RFOUT at nan, with any parameter set. The section's output current is the magnitude of a complex sum, `sqrt(isec_re * isec_re + isec_im * isec_im)`. Printing single terms through a test contribution showed that OpenVAF compiles `sqrt(isec_im * isec_im)` to `isec_im` (a negative number came out) and the full expression to nan, while `sqrt(0.1 + isec_im * isec_im)` and `pow(..., 0.5)` are right. Its simplifier seems to rewrite the square root of a product of equal factors.

Fix: the sum goes through `max(..., 1e-30)` before the square root, which the simplifier leaves alone. The drive envelope, `sqrt(max(V(env), 0) + 1e-6)`, has an offset for a second reason: the derivative of the square root is infinite at zero, which also gives nan in the Jacobian at the operating point, where the drive envelope starts at zero.
