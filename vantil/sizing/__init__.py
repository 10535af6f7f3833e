"""CSA sizing: device tables, ENC and the input-device search."""
