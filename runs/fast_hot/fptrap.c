/* ============================================================================
 * fptrap.c  --  names the MOS instance that first makes a NaN
 * ============================================================================
 * Preloaded into ngspice:
 *   gcc -O1 -shared -fPIC -o fptrap.so fptrap.c -lm
 *   LD_PRELOAD=$PWD/fptrap.so ngspice -b run.sp > run.log 2> trap.log
 * Start ngspice directly or under /usr/bin/time. Under timeout(1) ngspice
 * stops as a background job and never prints.
 */

#define _GNU_SOURCE
#include <execinfo.h>
#include <fenv.h>
#include <signal.h>
#include <stdint.h>
#include <stdio.h>
#include <string.h>
#include <sys/time.h>
#include <time.h>
#include <ucontext.h>
#include <unistd.h>

#define INVALID_MASK 0x0080
#define DIVIDE_MASK  0x0200
#define ALL_MASKS    0x1f80

static volatile long count;
static int probe[2] = {-1, -1};

/* ----------------------------------------------------------------------------
 * Readable memory
 * ---------------------------------------------------------------------------- */

/* A write into a pipe fails with EFAULT instead of faulting. */
static int readable(const void *address, size_t size)
{
    char sink[64];

    if (write(probe[1], address, size) != (ssize_t) size)
        return 0;
    read(probe[0], sink, size);
    return 1;
}

/* ----------------------------------------------------------------------------
 * Instance name
 * ---------------------------------------------------------------------------- */

/* The OSDI code keeps the instance data in rbx. ngspice's instance header,
 * with the name, lies a little below it. */
static void print_instance(uint64_t data)
{
    char line[160];

    for (int offset = 8; offset < 2048; offset += 8) {
        const uint64_t *slot = (const uint64_t *) (data - offset);
        if (!readable(slot, 8))
            return;
        uint64_t pointer = *slot;
        if (pointer < 0x100000 || pointer > 0x7fffffffffff || !readable((void *) pointer, 16))
            continue;
        const char *name = (const char *) pointer;
        if (name[0] == 'n' && name[1] == '.' && name[2] == 'x') {
            int length = snprintf(line, sizeof line, "instance %.80s\n", name);
            write(2, line, length);
            return;
        }
    }
}

/* ----------------------------------------------------------------------------
 * Handlers
 * ---------------------------------------------------------------------------- */

static void on_trap(int signal_number, siginfo_t *info, void *context)
{
    ucontext_t *state = context;
    struct timespec now;
    void *frames[16];
    char line[160];

    clock_gettime(CLOCK_MONOTONIC, &now);
    int length = snprintf(line, sizeof line, "trap %ld code %d at %.3f s\n", ++count,
                          info->si_code, now.tv_sec + 1e-9 * now.tv_nsec);
    write(2, line, length);
    int depth = backtrace(frames, 16);
    backtrace_symbols_fd(frames, depth < 6 ? depth : 6, 2);
    print_instance(state->uc_mcontext.gregs[REG_RBX]);

    /* Mask the traps, so that the instruction runs again and goes on. */
    state->uc_mcontext.fpregs->mxcsr |= ALL_MASKS;
}

/* Unmasked again every 20 ms, so the first trap after a quiet spell is logged. */
static void on_alarm(int signal_number, siginfo_t *info, void *context)
{
    ucontext_t *state = context;

    state->uc_mcontext.fpregs->mxcsr &= ~(INVALID_MASK | DIVIDE_MASK);
}

__attribute__((constructor)) static void arm(void)
{
    struct sigaction action;
    struct itimerval period = {{0, 20000}, {0, 20000}};

    pipe(probe);
    memset(&action, 0, sizeof action);
    action.sa_sigaction = on_trap;
    action.sa_flags = SA_SIGINFO;
    sigaction(SIGFPE, &action, 0);
    action.sa_sigaction = on_alarm;
    action.sa_flags = SA_SIGINFO | SA_RESTART;
    sigaction(SIGALRM, &action, 0);
    setitimer(ITIMER_REAL, &period, 0);
    feenableexcept(FE_INVALID | FE_DIVBYZERO);
}
