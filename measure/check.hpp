#pragma once

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <functional>
#include <string>

#include <unistd.h>

// KNOWN-ANSWER TEST HARNESS

inline std::string show(double value) {
    char text[40];
    std::snprintf(text, sizeof text, "%.9g", value);
    return text;
}

struct BasicCheck {
    std::string failure;

    void fail(const std::string& why) {
        if (failure.empty())
            failure = why;
    }

    void near(const std::string& what, double got, double want, double tolerance) {
        if (!(std::fabs(got - want) <= tolerance))
            fail(what + " is " + show(got) + ", expected " + show(want) + " +- " + show(tolerance));
    }

    void relative(const std::string& what, double got, double want, double tolerance) {
        near(what, got, want, std::fabs(want) * tolerance);
    }

    void equal(const std::string& what, long got, long want) {
        if (got != want)
            fail(what + " is " + std::to_string(got) + ", expected " + std::to_string(want));
    }

    void truth(const std::string& what, bool value) {
        if (!value)
            fail(what);
    }

    // Passes when the body stops with an Error, and only with that type.
    template <class Error>
    void raises(const std::string& what, const std::function<void()>& body) {
        try {
            body();
        } catch (const Error&) {
            return;
        }
        fail(what + " did not fail");
    }
};

template <class Check>
struct Suite {
    int passed = 0;
    int failed = 0;
    std::string folder;

    // Scratch folder under TMPDIR for the test files, removed by finish().
    bool open(const std::string& stem) {
        const char* base = std::getenv("TMPDIR");
        std::string pattern = std::string(base && *base ? base : "/tmp") + "/" + stem + ".XXXXXX";
        if (!mkdtemp(pattern.data())) {
            std::printf("FAIL setup: cannot make a folder from %s\n0 passed, 1 failed\n", pattern.c_str());
            return false;
        }
        folder = pattern;
        return true;
    }

    void run(const std::string& name, void (*test)(Check&)) {
        Check check;
        try {
            test(check);
        } catch (const std::exception& error) {
            check.fail(std::string("unexpected error: ") + error.what());
        }
        if (check.failure.empty()) {
            ++passed;
            std::printf("pass %s\n", name.c_str());
        } else {
            ++failed;
            std::printf("FAIL %s: %s\n", name.c_str(), check.failure.c_str());
        }
    }

    int finish() {
        if (!folder.empty()) {
            std::error_code ignored;
            std::filesystem::remove_all(folder, ignored);
        }
        std::printf("%d passed, %d failed\n", passed, failed);
        return failed > 0 ? 1 : 0;
    }
};

// A binary built beside this test
inline std::string beside(const char* self, const std::string& name) {
    const std::string path = self;
    const std::size_t slash = path.rfind('/');
    return (slash == std::string::npos ? std::string(".") : path.substr(0, slash)) + "/" + name;
}
