* The cells of bench tank