* ${name}: ${state}, outputs pulled ${direction}
${levels}
op
${reads}
destroy all
