* the code that balances dc_span, by linear interpolation from the zero code to code 1023
let dc_target = 0
let dc_target_valid = 0
if dc_found_zero and dc_found_1023
if dc_t_1023 gt dc_t_zero
let dc_target = floor(zero_code + (dc_span - dc_t_zero) * (1023 - zero_code) / (dc_t_1023 - dc_t_zero) + 0.5)
if dc_target ge 0 and dc_target le 1023
let dc_target_valid = 1
else
echo "dc: no code balances $&dc_span K, the line through the zero code and code 1023 reaches it at code $&dc_target"
end
else
echo "dc: no code balances $&dc_span K, T_bal falls from the zero code to code 1023"
end
else
echo "dc: no code balances $&dc_span K, the zero code or code 1023 did not balance"
end
